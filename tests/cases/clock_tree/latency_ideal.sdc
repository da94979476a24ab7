# ideal clock, latency and uncertainty by edge, between the clock's own edges too
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_transition 0.05 [all_clocks]
set_clock_latency -source -rise -early 0.10 [get_clocks clk]
set_clock_latency -source -rise -late 0.13 [get_clocks clk]
set_clock_latency -source -fall -early 0.11 [get_clocks clk]
set_clock_latency -source -fall -late 0.17 [get_clocks clk]
set_clock_latency -rise -min 0.20 [get_clocks clk]
set_clock_latency -rise -max 0.26 [get_clocks clk]
set_clock_latency -fall -min 0.21 [get_clocks clk]
set_clock_latency -fall -max 0.29 [get_clocks clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold 0.02 [get_clocks clk]
set_clock_uncertainty -rise_from clk -fall_to clk -setup 0.08
set_clock_uncertainty -fall_from clk -rise_to clk -hold 0.03
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_delay 0.3 -clock clk [get_ports din]
set_input_transition 0.08 [get_ports din]
set_output_delay 0.4 -clock clk [get_ports dout]
set_load 0.005 [get_ports dout]
set_input_transition 0.05 [get_ports clk]
set_input_transition 1.5 [get_ports en]
set_input_transition 0.05 [get_ports en_fast]
set_case_analysis 1 [get_ports sleep_b]
