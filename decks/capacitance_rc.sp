* basalt-arrival pin capacitance, second definition: charge through a resistor, ${cell} ${pin}, ${corner}
${models}
.include "${netlist}"
.option ${options}
.temp ${temp}

* supplies and side inputs
${supplies}

* step through a resistor into the pin
vrise step_rise 0 pwl(0 0 ${t0} 0 '${t0}+1f' ${rail})
vfall step_fall 0 pwl(0 ${rail} ${t0} ${rail} '${t0}+1f' 0)
rrise step_rise ${pin}_rise ${resistance}
rfall step_fall ${pin}_fall ${resistance}
xrise ${ports_rise} ${cell}
xfall ${ports_fall} ${cell}
${initial}
crise ${output}_rise 0 ${load}
cfall ${output}_fall 0 ${load}

.control
set num_threads=1
tran ${step} ${stop}
meas tran trise when v(${pin}_rise)=${settled_high} rise=1
meas tran tfall when v(${pin}_fall)=${settled_low} fall=1
let drop_rise = v(step_rise) - v(${pin}_rise)
let drop_fall = v(${pin}_fall) - v(step_fall)
meas tran area_rise integ drop_rise from=${t0} to=trise
meas tran area_fall integ drop_fall from=${t0} to=tfall
let rise_cap = area_rise / (${resistance} * ${rail} * ${settled_share})
let fall_cap = area_fall / (${resistance} * ${rail} * ${settled_share})
echo "rise_cap = $$&rise_cap"
echo "fall_cap = $$&fall_cap"
quit
.endc
.end
