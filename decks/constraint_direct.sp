* basalt-arrival ${kind} of D ${d_edge} against SLEEP_B falling, one direct run: ${cell}, ${corner}
${models}
.include "${netlist}"
.option ${options}
.temp ${temp}

* supplies
${supplies}

* stimulus and loads; xref keeps SLEEP_B high and gives the reference D to Q delay in the same run
vd D 0 pwl(0 ${d_old} ${d_start} ${d_old} ${d_end} ${d_new})
vsleep SLEEP_B 0 pwl(0 ${rail} ${s_start} ${rail} ${s_end} 0)
vsleep_ref SLEEP_B_ref 0 ${rail}
xdut ${ports} ${cell}
xref ${ports_ref} ${cell}
cload Q 0 ${load}
cload_ref Q_ref 0 ${load}

.control
set num_threads=1
tran ${step} ${end}
meas tran d_cross when v(D)=${mid} ${d_edge}=1
meas tran s_cross when v(SLEEP_B)=${mid} fall=1
meas tran ref_cross when v(Q_ref)=${mid} ${q_edge}=1
let reference = ref_cross - d_cross
let deadline = d_cross + ${degrade} * reference
meas tran q_late find v(Q) at=$$&deadline
meas tran q_settled find v(Q) at=${stop}
meas tran q_peak ${peak} v(Q) from=0 to=${stop}
echo "direct_d = $$&d_cross"
echo "direct_s = $$&s_cross"
echo "direct_reference = $$&reference"
echo "direct_late = $$&q_late"
echo "direct_settled = $$&q_settled"
echo "direct_peak = $$&q_peak"
quit
.endc
.end
