# SLEEP_B opens the latch at 0.2 ns, before D arrives near 0.34 ns: the latch borrows time
create_clock -name clk -period 2.0 [get_ports clk]
create_clock -name en -period 2.0 -waveform {0.2 1.2} [get_ports sleep_b]
set_clock_transition 0.1 [all_clocks]
