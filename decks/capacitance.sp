* basalt-arrival pin capacitance, charge over swing: ${cell} ${pin}, ${corner}
${models}
.include "${netlist}"
.option ${options}
.temp ${temp}
.param ramp=${ramp}

* supplies and side inputs
${supplies}

* stimulus and load
vrise ${pin}_rise 0 pwl(0 0 ${t0} 0 '${t0}+ramp' ${rail})
vfall ${pin}_fall 0 pwl(0 ${rail} ${t0} ${rail} '${t0}+ramp' 0)
xrise ${ports_rise} ${cell}
xfall ${ports_fall} ${cell}
${initial}
crise ${output}_rise 0 ${load}
cfall ${output}_fall 0 ${load}

.control
set num_threads=1
tran ${step} ${stop}
meas tran qrise integ i(vrise) from=0 to=${t_end}
meas tran qfall integ i(vfall) from=0 to=${t_end}
meas tran qrest_rise integ i(vrise) from=0 to=${t0}
meas tran qrest_fall integ i(vfall) from=0 to=${t0}
let rise_cap = abs(qrise - qrest_rise * ${t_end} / ${t0}) / ${rail}
let fall_cap = abs(qfall - qrest_fall * ${t_end} / ${t0}) / ${rail}
echo "rise_cap = $$&rise_cap"
echo "fall_cap = $$&fall_cap"
quit
.endc
.end
