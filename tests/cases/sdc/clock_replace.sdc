# a new clock takes its sources from the old ones
create_clock -name main -period 10 [get_ports {clk clk2}]
create_clock -name side -period 6 [get_ports clk2]

# a clock left without sources goes, with its delays
create_clock -name gone -period 8 [get_ports c]
set_input_delay 1 -clock gone [get_ports a]
create_clock -name takeover -period 8 [get_ports c]

# a redefined clock keeps its transition
set_clock_transition 0.1 main
create_clock -name main -period 12 [get_ports clk]
