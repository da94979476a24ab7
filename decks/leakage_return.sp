* basalt-arrival leakage by the current returned to ground, one state: ${cell} ${when}, ${corner}, gmin ${gmin}
${models}
.include "${netlist}"
.option ${options}
.temp ${temp}

${state}

.control
set num_threads=1
op
let returned = (${returns}) * ${rail}
let output = v(${output}_${tag})
echo "returned = $$&returned"
echo "output = $$&output"
quit
.endc
.end
