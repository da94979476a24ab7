create_clock -name clk -period 10 [get_ports clk]
set_load 2 y

set_units -time ps -capacitance fF -voltage V -resistance kOhm -current mA -power nW -distance um
create_clock -name clk2 -period 2500 [get_ports clk2]
set_load 3 z

set_units -time 100ps -capacitance 1pF
set_input_delay 5 -clock clk a
set_load 4 [get_nets n1]
