* basalt-arrival internal energy over a long window, load charge probed: ${cell}, ${corner}
${models}
.include "${netlist}"
.option ${options}
* Gear integration: under the trapezoidal rule the supply currents ring from step to step once the
* output has settled, which spoils the charge over the window's end.
.option method=gear
.temp ${temp}
.param ramp=${ramp}

* each instance on its own supplies, stimulus and load
${instances}

.control
set num_threads=1
tran ${step} ${stop}
${measures}
quit
.endc
.end
