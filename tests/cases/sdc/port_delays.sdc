create_clock -name clk -period 10 [get_ports clk]
create_clock -name clk2 -period 5 [get_ports clk2]
create_clock -name virt -period 10

# every edge and limit
set_input_delay 1 -clock clk [get_ports d*]

# max then min on one clock edge
set_input_delay -max 2 -clock clk a
set_input_delay -min 0.5 -clock clk a

# the second replaces the first
set_input_delay 1 -clock clk b
set_input_delay 3 -clock clk b

# both kept
set_input_delay 1 -clock clk c
set_input_delay 3 -clock clk -add_delay c

# a delay on another clock without -add_delay drops the first
set_input_delay 1 -clock clk en
set_input_delay 4 -clock virt en

# clock fall edge, no clock, a cell pin
set_input_delay -fall 0.25 -clock clk -clock_fall io
set_input_delay 0.5 [get_pins u3/B]

# outputs
set_output_delay 2 -clock clk -rise y
set_output_delay 1 -clock clk -fall -add_delay y
set_output_delay -0.2 -clock clk2 -min z
set_output_delay 1 -clock virt io
