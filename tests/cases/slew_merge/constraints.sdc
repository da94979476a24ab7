# sleep has a transition and no input delay: its slew reaches iso/SLEEP, its arrival is unclocked
create_clock -name clk -period 1.0 [get_ports clk]
set_clock_transition 0.1 [all_clocks]
set_input_transition 0.1 [get_ports sleep]
