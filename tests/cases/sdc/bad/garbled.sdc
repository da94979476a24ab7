create_clock -name clk -period 10 [get_ports clk]

foreach port {a b} {
    set_input_delay 1 -clock clk [get_ports $port]

set_load 0.01 [get_ports y]
