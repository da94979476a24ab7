# SLEEP_B is open from 0.1 ns to 0.5 ns; D near 0.34 ns needs more than the pulse less the set-up time
create_clock -name clk -period 2.0 [get_ports clk]
create_clock -name en -period 2.0 -waveform {0.1 0.5} [get_ports sleep_b]
set_clock_transition 0.1 [all_clocks]
