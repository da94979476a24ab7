* basalt-arrival arc sweep: ${cell} ${related} ${in_edge} to ${output} ${out_edge}, ${corner}
${models}
.include "${netlist}"
.option ${options}
.temp ${temp}
.param ramp=100p load=1f

* supplies and side inputs
${supplies}

* stimulus and load
vin ${related} 0 pwl(0 ${v_start} ${t0} ${v_start} '${t0}+ramp' ${v_end})
xdut ${ports} ${cell}
${initial}
cload ${output} 0 'load'

.control
set num_threads=1
${points}
quit
.endc
.end
