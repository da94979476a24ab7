# The isolation latch of $env(LIBERTY) in OpenSTA: its arcs, and one setup, hold and pulse width check each
set here [file dirname [info script]]
read_liberty $env(LIBERTY)
report_lib_cell [get_lib_cells */sky130_fd_sc_hd__lpflow_inputisolatch_1]
read_verilog [file join $here latch_top.v]
link_design latch_top
create_clock -name en -period 2 [get_ports en]
set_input_delay 0.5 -clock en [get_ports d]
set_input_transition 0.1 [all_inputs]
report_checks -path_delay max -to u1/D -digits 4
report_checks -path_delay min -to u1/D -digits 4
report_check_types -min_pulse_width -verbose
puts checks_done
