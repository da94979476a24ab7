# clocks on ports and pins, virtual, added
create_clock -name core -period 10 [get_ports clk]
create_clock -period 4 -waveform {1 3} clk2
create_clock -name virt -period 8
create_clock -name gated -period 20 [get_pins r1/CLK]
create_clock -name fast -period 5 -add [get_ports clk]

# transitions
set_clock_transition 0.1 [get_clocks core]
set_clock_transition -rise 0.2 fast
set_clock_transition -fall -max 0.3 [get_clocks fast]
set_clock_transition -min 0.05 clk2
