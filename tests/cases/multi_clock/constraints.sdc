# two clocks of 2 ns and 3 ns (common period 6 ns), the second one offset
create_clock -name clka -period 2.0 [get_ports clka]
create_clock -name clkb -period 3.0 -waveform {0.5 2.0} [get_ports clkb]
set_clock_transition 0.08 [all_clocks]
set_input_delay 0.3 -clock clkb [get_ports a]
set_input_transition 0.05 [get_ports a]
set_output_delay 0.4 -clock clkb [get_ports y]
set_output_delay 0.2 -clock clka -clock_fall [get_ports z]
