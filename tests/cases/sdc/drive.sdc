# transitions
set_input_transition 0.2 [get_ports a]
set_input_transition -rise -max 0.4 b

# driving cells
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports c]
set_driving_cell -lib_cell sky130_fd_sc_hd__fa_1 -pin SUM -from_pin CIN \
    -input_transition_rise 0.1 -input_transition_fall 0.15 -fall -min en
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -library sky130_fd_sc_hd__tt_025C_1v80 \
    -from_pin B [get_ports {d[0]}]

# a port with both keeps both
set_input_transition 0.3 {d[1]}
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -max {d[1]}
