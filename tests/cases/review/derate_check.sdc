create_clock -name clk -period 2 [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_input_delay 0.2 -clock clk [get_ports in1]
set_input_transition 0.08 [get_ports in1]
set_output_delay 0.3 -clock clk [get_ports out1]
set_load 0.01 [get_ports out1]
set_timing_derate -cell_check -late 1.2
