* basalt-arrival receiver capacitance, second definition: charge through a small series resistor from a ramp, ${cell} ${pin}, ${corner}
${models}
.include "${netlist}"
.option ${options}
.temp ${temp}

* supplies and side inputs
${supplies}

* ramp through a small resistor into the pin, and into a plain capacitor beside it
vrise ramp_rise 0 pwl(0 0 ${t0} 0 '${t0}+${ramp}' ${rail})
vfall ramp_fall 0 pwl(0 ${rail} ${t0} ${rail} '${t0}+${ramp}' 0)
rrise ramp_rise ${pin}_rise ${resistance}
rfall ramp_fall ${pin}_fall ${resistance}
xrise ${ports_rise} ${cell}
xfall ${ports_fall} ${cell}
${initial}
crise ${output}_rise 0 ${load}
cfall ${output}_fall 0 ${load}
rplain_rise ramp_rise plain_rise ${resistance}
rplain_fall ramp_fall plain_fall ${resistance}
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
meas tran plain_mid_rise when v(plain_rise)=${threshold} rise=1
meas tran plain_upper_rise when v(plain_rise)=${upper} rise=1
meas tran plain_mid_fall when v(plain_fall)=${threshold} fall=1
meas tran plain_lower_fall when v(plain_fall)=${lower} fall=1

* voltage across each resistor, positive while it charges its pin towards the new level
let drop_rise = v(ramp_rise) - v(${pin}_rise)
let drop_fall = v(${pin}_fall) - v(ramp_fall)
let plain_drop_rise = v(ramp_rise) - v(plain_rise)
let plain_drop_fall = v(plain_fall) - v(ramp_fall)
meas tran rest_rise integ drop_rise from=0 to=${t0}
meas tran rest_fall integ drop_fall from=0 to=${t0}
meas tran area_rise integ drop_rise from=$$&tmid_rise to=$$&tupper_rise
meas tran area_fall integ drop_fall from=$$&tmid_fall to=$$&tlower_fall
meas tran plain_rest_rise integ plain_drop_rise from=0 to=${t0}
meas tran plain_rest_fall integ plain_drop_fall from=0 to=${t0}
meas tran plain_area_rise integ plain_drop_rise from=$$&plain_mid_rise to=$$&plain_upper_rise
meas tran plain_area_fall integ plain_drop_fall from=$$&plain_mid_fall to=$$&plain_lower_fall

* charge between the delay and upper slew thresholds less the steady current before the edge
let capacitance2_rise = (area_rise - rest_rise * (tupper_rise - tmid_rise) / ${t0}) / (${resistance} * ${swing})
let capacitance2_fall = (area_fall - rest_fall * (tlower_fall - tmid_fall) / ${t0}) / (${resistance} * ${swing})
let plain2_rise = (plain_area_rise - plain_rest_rise * (plain_upper_rise - plain_mid_rise) / ${t0}) / (${resistance} * ${swing})
let plain2_fall = (plain_area_fall - plain_rest_fall * (plain_lower_fall - plain_mid_fall) / ${t0}) / (${resistance} * ${swing})
let slew_rise = (tupper_rise - tlower_rise) / ${derate}
let slew_fall = (tlower_fall - tupper_fall) / ${derate}
echo "capacitance2_rise = $$&capacitance2_rise"
echo "capacitance2_fall = $$&capacitance2_fall"
echo "plain2_rise = $$&plain2_rise"
echo "plain2_fall = $$&plain2_fall"
echo "slew_rise = $$&slew_rise"
echo "slew_fall = $$&slew_fall"
quit
.endc
.end
