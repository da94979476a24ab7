* basalt-arrival min_pulse_width of SLEEP_B high, D held ${d_level}: ${cell}, ${corner}
${models}
.include "${netlist}"
.option ${options}
.temp ${temp}

* supplies
${supplies}

* stimulus and load; each run reshapes the SLEEP_B pulse with alter
vd D 0 ${d_rail}
vsleep SLEEP_B 0 pwl(0 0 ${t0} 0 ${t1} ${rail})
xdut ${ports} ${cell}
cload Q 0 ${load}

* the latch starts closed and bistable, so its stored value is set on the storage node
.ic v(xdut.${storage})=${stored}

.control
set num_threads=1
${points}
quit
.endc
.end
