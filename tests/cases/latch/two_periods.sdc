# SLEEP_B runs at twice the period of clk (4 ns, open from 0.2 ns to 1.4 ns)
create_clock -name clk -period 2.0 [get_ports clk]
create_clock -name en -period 4.0 -waveform {0.2 1.4} [get_ports sleep_b]
set_clock_transition 0.1 [all_clocks]
