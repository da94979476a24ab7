# a bare clk is the clock, not its port
create_clock -name clk -period 10 [get_ports clk]
create_clock -period 4 [get_ports clk2]
create_clock -name virt -period 8

# propagation on clocks, ports and pins
set_propagated_clock clk
set_propagated_clock [get_ports clk2]
set_propagated_clock {r1/CLK u1/Y}

# source latency, all four early and late values apart
set_clock_latency -source -min -early 0.11 [get_clocks clk]
set_clock_latency -source -min -late 0.22 clk
set_clock_latency -source -max -early 0.35 clk
set_clock_latency -source -max -late 0.47 clk

# network latency by edge and limit
set_clock_latency -rise -max 0.3 clk2
set_clock_latency -min 0.1 [get_clocks clk2]
set_clock_latency -source -0.05 virt

# uncertainty on clocks
set_clock_uncertainty -setup 0.2 clk
set_clock_uncertainty -hold 0.04 [get_clocks clk]
set_clock_uncertainty 0.15 {clk2 virt}

# between clocks
set_clock_uncertainty -from clk -to clk2 -setup 0.3
set_clock_uncertainty -rise_from clk2 -fall_to [get_clocks clk] 0.25
