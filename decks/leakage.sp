* basalt-arrival leakage, every input state at once: ${cell}, ${corner}, gmin ${gmin}
${models}
.include "${netlist}"
.option ${options}
.temp ${temp}

* one instance a state, each on its own supplies
${states}

.control
set num_threads=1
op
${measures}
quit
.endc
.end
