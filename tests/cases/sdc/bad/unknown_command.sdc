# a multi-line clock, then a command we do not implement
create_clock -name clk \
    -period 10 \
    [get_ports clk]

foreach port {a b} {
    set_false_path -from [get_ports $port]
}
