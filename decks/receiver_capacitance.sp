* basalt-arrival receiver capacitance, charge between the slew thresholds split at the delay threshold: ${cell} ${pin} to ${output}, ${corner}
${models}
.include "${netlist}"
.option ${options}
.temp ${temp}
.param ramp=${ramp} load=${load}

* supplies and side inputs
${supplies}

* stimulus and the receiver's own load
vrise ${pin}_rise 0 pwl(0 0 ${t0} 0 '${t0}+ramp' ${rail})
vfall ${pin}_fall 0 pwl(0 ${rail} ${t0} ${rail} '${t0}+ramp' 0)
xrise ${ports_rise} ${cell}
xfall ${ports_fall} ${cell}
${initial}
crise ${output}_rise 0 'load'
cfall ${output}_fall 0 'load'

.control
set num_threads=1
${points}
quit
.endc
.end
