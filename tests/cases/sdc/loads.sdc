# ports: pin and wire loads add up
set_load 0.01 [get_ports y]
set_load -wire_load 0.02 y
set_load -pin_load -min 0.005 [get_ports y]
set_load -max 0.004 z
set_load 0.001 a

# nets, by name and by another name of the net
set_load 0.05 [get_nets n1]
set_load -min -max 0.07 core/n1
set_load -max 0.08 [get_nets n2]
