create_clock -name clk -period 10 [get_ports clk]
catch {set_max_fanout 3 [current_design]}
set_load 0.01 [get_ports y]
