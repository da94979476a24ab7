# SLEEP_B opens the latch at 1.0 ns; D from ffd arrives near 0.34 ns, before it
create_clock -name clk -period 2.0 [get_ports clk]
create_clock -name en -period 2.0 -waveform {1.0 2.0} [get_ports sleep_b]
set_clock_transition 0.1 [all_clocks]
