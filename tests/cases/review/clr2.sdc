create_clock -name clk -period 2 [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_input_transition 0.3 [get_ports {rst_n in1}]
set_input_delay 0.1 -clock clk [get_ports {in1 rst_n}]
