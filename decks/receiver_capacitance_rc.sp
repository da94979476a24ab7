* basalt-arrival receiver capacitance, second definition: slew-threshold crossings through a resistor, ${cell} ${pin}, ${corner}
${models}
.include "${netlist}"
.option ${options}
.temp ${temp}

* supplies and side inputs
${supplies}

* fast edge through a resistor into the pin, and into a plain capacitor beside it
vrise step_rise 0 pwl(0 0 ${t0} 0 '${t0}+${edge}' ${rail})
vfall step_fall 0 pwl(0 ${rail} ${t0} ${rail} '${t0}+${edge}' 0)
rrise step_rise ${pin}_rise ${resistance}
rfall step_fall ${pin}_fall ${resistance}
xrise ${ports_rise} ${cell}
xfall ${ports_fall} ${cell}
${initial}
crise ${output}_rise 0 ${load}
cfall ${output}_fall 0 ${load}
rplain_rise step_rise plain_rise ${resistance}
rplain_fall step_fall plain_fall ${resistance}
cplain_rise plain_rise 0 ${plain}
cplain_fall plain_fall 0 ${plain}

.control
set num_threads=1
tran ${step} ${stop}
meas tran tlower_rise when v(${pin}_rise)=${lower} rise=1
meas tran tmid_rise when v(${pin}_rise)=${threshold} rise=1
meas tran tupper_rise when v(${pin}_rise)=${upper} rise=1
meas tran tupper_fall when v(${pin}_fall)=${upper} fall=1
meas tran tmid_fall when v(${pin}_fall)=${threshold} fall=1
meas tran tlower_fall when v(${pin}_fall)=${lower} fall=1
meas tran plain_lower_rise when v(plain_rise)=${lower} rise=1
meas tran plain_mid_rise when v(plain_rise)=${threshold} rise=1
meas tran plain_upper_rise when v(plain_rise)=${upper} rise=1
meas tran plain_upper_fall when v(plain_fall)=${upper} fall=1
meas tran plain_mid_fall when v(plain_fall)=${threshold} fall=1
meas tran plain_lower_fall when v(plain_fall)=${lower} fall=1
let interval1_rise = tmid_rise - tlower_rise
let interval2_rise = tupper_rise - tmid_rise
let interval1_fall = tmid_fall - tupper_fall
let interval2_fall = tlower_fall - tmid_fall
let slew_rise = (tupper_rise - tlower_rise) / ${derate}
let slew_fall = (tlower_fall - tupper_fall) / ${derate}
let plain_interval1_rise = plain_mid_rise - plain_lower_rise
let plain_interval2_rise = plain_upper_rise - plain_mid_rise
let plain_interval1_fall = plain_mid_fall - plain_upper_fall
let plain_interval2_fall = plain_lower_fall - plain_mid_fall
echo "interval1_rise = $$&interval1_rise"
echo "interval2_rise = $$&interval2_rise"
echo "interval1_fall = $$&interval1_fall"
echo "interval2_fall = $$&interval2_fall"
echo "slew_rise = $$&slew_rise"
echo "slew_fall = $$&slew_fall"
echo "plain_interval1_rise = $$&plain_interval1_rise"
echo "plain_interval2_rise = $$&plain_interval2_rise"
echo "plain_interval1_fall = $$&plain_interval1_fall"
echo "plain_interval2_fall = $$&plain_interval2_fall"
quit
.endc
.end
