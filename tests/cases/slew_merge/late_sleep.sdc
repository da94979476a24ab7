create_clock -name clk -period 1.0 [get_ports clk]
set_clock_transition 0.1 [all_clocks]
