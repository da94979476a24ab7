# propagated clock, early and late derates, source latency and uncertainty
create_clock -name clk -period 2.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_clock_latency -source -early 0.10 [get_clocks clk]
set_clock_latency -source -late 0.13 [get_clocks clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold 0.02 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_delay 0.3 -clock clk [get_ports din]
set_input_transition 0.08 [get_ports din]
set_output_delay 0.4 -clock clk [get_ports dout]
set_load 0.005 [get_ports dout]
set_input_transition 0.05 [get_ports clk]

# enables with a transition and no input delay: their slews reach the gated flops
set_input_transition 1.5 [get_ports en]
set_input_transition 0.05 [get_ports en_fast]

# latch held open
set_case_analysis 1 [get_ports sleep_b]
