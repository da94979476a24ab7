create_clock -name clk -period 10 [get_ports clk]
set_input_delay 1ns -clock clk a
