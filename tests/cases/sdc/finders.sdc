proc expect {got want} {
    if {$got ne $want} {
        error "got {$got}, want {$want}"
    }
}
create_clock -name clk -period 10 [get_ports clk]
create_clock -name clk2 -period 5 [get_ports clk2]

# ports
expect [get_ports d*] {{port:d[0]} {port:d[1]}}
expect [get_ports {d[1]}] {{port:d[1]}}
expect [get_ports {d\[?\]}] {{port:d[0]} {port:d[1]}}
expect [get_ports {a b}] {port:a port:b}
expect [get_ports -quiet nothere] {}
expect [get_ports [get_ports a]] {port:a}
expect [all_inputs] {port:a port:b port:c port:en port:clk port:clk2 {port:d[0]} {port:d[1]} port:io}
expect [all_inputs -no_clocks] {port:a port:b port:c port:en {port:d[0]} {port:d[1]} port:io}
expect [all_outputs] {port:y port:z port:io}

# pins, cells, nets
expect [get_pins u1/*] {pin:u1/A pin:u1/B pin:u1/Y}
expect [get_pins -hierarchical */CLK] {pin:r1/CLK}
expect [get_cells u*] {cell:u1 cell:u2 cell:u3}
expect [get_cells -hier r?] {cell:r1}
expect [get_nets core/*] {net:n1}
expect [get_nets -hierarchical n?] {net:n1 net:n2}
expect [get_nets {n1 core/n1}] {net:n1}

# clocks and design
expect [get_clocks clk*] {clock:clk clock:clk2}
expect [all_clocks] {clock:clk clock:clk2}
expect [current_design] top
expect [current_design top] top

# Tcl itself, and nested lists of handles and names
expect [clock format 0 -format %Y -gmt 1] 1970
set_case_analysis 0 [list [get_ports {a b}] c]
