alterparam ramp = ${ramp}
alterparam load = ${load}
reset
tran ${step} ${stop}
meas tran tin when v(${related})=${in_mid} ${in_edge}=1
meas tran tout when v(${output})=${out_mid} ${out_edge}=1
meas tran tlow when v(${output})=${out_low} ${out_edge}=1
meas tran thigh when v(${output})=${out_high} ${out_edge}=1
let delay = tout - tin
let slew = abs(thigh - tlow) / ${derate}
echo "${tag}_delay = $$&delay"
echo "${tag}_slew = $$&slew"
