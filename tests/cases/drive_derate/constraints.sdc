create_clock -name clk -period 1.0 [get_ports clk]
set_clock_transition 0.1 [all_clocks]
set_input_delay 0.2 -clock clk [get_ports a]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports a]
set_input_delay 0.1 -clock clk [get_ports en]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -input_transition_rise 0.2 -input_transition_fall 0.3 [get_ports en]
set_output_delay 0.2 -clock clk [get_ports y]
set_load 0.005 [get_ports y]
set_timing_derate -late 1.1
set_timing_derate -early 0.9
