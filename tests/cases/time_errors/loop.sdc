create_clock -name clk -period 1.0
set_input_delay 0.1 -clock clk [get_ports a]
