set_case_analysis 0 en
set_case_analysis zero [get_ports {d[0]}]
set_case_analysis 1 [get_pins u3/B]
set_case_analysis one [get_pins u1/A]
set_case_analysis rise a
set_case_analysis rising [get_ports b]
set_case_analysis fall c
set_case_analysis falling {d[1]}
