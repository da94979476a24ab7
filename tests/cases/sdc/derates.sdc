set_timing_derate -late 1.1
set_timing_derate -early 0.9 -cell_check
set_timing_derate -early -clock -rise -net_delay 0.95
set_timing_derate -late -data -cell_delay -fall 1.2
