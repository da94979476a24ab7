* basalt-arrival internal energy: ${cell} ${title}, ${corner}
${models}
.include "${netlist}"
.option ${options}
* Gear integration: under the trapezoidal rule the supply currents ring from step to step once the
* output has settled, which spoils the charge over the window's end.
.option method=gear
.temp ${temp}
.param ramp=100p load=1f

* each instance on its own supplies, stimulus and load
${instances}

.control
set num_threads=1
${points}
quit
.endc
.end
