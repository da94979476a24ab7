create_clock -name clk -period 10 \
    -waveform {0 5} \
    [get_ports clk]
set_input_delay 1 -clock clk [get_ports {
    a b
}]
set_input_delay 1 -clock clk [get_ports nothere]
