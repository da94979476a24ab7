create_clock -name clk -period 1.0 [get_ports clk]
set_input_delay 0.1