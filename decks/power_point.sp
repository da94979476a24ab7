alterparam ramp = ${ramp}
alterparam load = ${load}
reset
tran ${step} ${stop}
${measures}
