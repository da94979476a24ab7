* basalt-arrival ${kind} of D ${d_edge} against SLEEP_B falling: ${cell}, ${corner}
${models}
.include "${netlist}"
.option ${options}
.temp ${temp}

* supplies
${supplies}

* stimulus and load; SLEEP_B starts high, so the latch is transparent and Q starts at the old D.
* Each run moves both edges with alter, which needs no reset of the models.
vd D 0 pwl(0 ${d_old} ${t0} ${d_old} ${t1} ${d_new})
vsleep SLEEP_B 0 pwl(0 ${rail} ${t0} ${rail} ${t1} 0)
xdut ${ports} ${cell}
cload Q 0 ${load}

.control
set num_threads=1
${points}
quit
.endc
.end
