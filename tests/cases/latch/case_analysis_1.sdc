# latch held open
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_transition 0.1 [all_clocks]
set_input_transition 0.1 [get_ports sleep_b]
set_case_analysis 1 [get_ports sleep_b]
