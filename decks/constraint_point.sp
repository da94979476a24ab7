* ${tag}: SLEEP_B slew ${related_slew}, D slew ${constrained_slew}
* reference D to Q delay with SLEEP_B held high
alter @vd[pwl] = [ 0 ${d_old} ${t0} ${d_old} ${reference_d_end} ${d_new} ]
alter @vsleep[pwl] = [ 0 ${rail} ${far} ${rail} ${far_end} 0 ]
tran ${step} ${reference_stop}
meas tran q_cross when v(Q)=${q_mid} ${q_edge}=1
set reference_text = "$$&q_cross"
destroy all
let reference = $$reference_text - ${reference_mid}

* bisection of the offset between the 50% crossings; a larger offset works
let lower = ${lower}
let upper = ${upper}
let count = 0
while count < ${steps}
  let trial = (lower + upper) / 2
  let d_mid = ${base} + ${d_shift}
  let s_mid = ${base} + ${s_shift}
  let deadline = d_mid + ${degrade} * reference
  let d_start = d_mid - ${d_half}
  let d_end = d_mid + ${d_half}
  let s_start = s_mid - ${s_half}
  let s_end = s_mid + ${s_half}
  let t_stop = (s_end + deadline + abs(s_end - deadline)) / 2 + ${settle}
  let t_step = ${step}
  if upper - lower gt ${coarse_width}
    let t_step = ${coarse_step}
  end
  let t_end = t_stop + ${tail_steps} * t_step
  alter @vd[pwl] = [ 0 ${d_old} $$&d_start ${d_old} $$&d_end ${d_new} ]
  alter @vsleep[pwl] = [ 0 ${rail} $$&s_start ${rail} $$&s_end 0 ]
  tran $$&t_step $$&t_end
  meas tran q_late find v(Q) at=$$&deadline
  meas tran q_settled find v(Q) at=$$&t_stop
  meas tran q_peak ${peak} v(Q) from=0 to=$$&t_stop
  set late_text = "$$&q_late"
  set settled_text = "$$&q_settled"
  set peak_text = "$$&q_peak"
  destroy all
  let late = ($$late_text - ${q_old}) / ${q_swing}
  let settled = ($$settled_text - ${q_old}) / ${q_swing}
  let peak = ($$peak_text - ${q_old}) / ${q_swing}
  let ok = ${rule}
  if ok
    let upper = trial
  else
    let lower = trial
  end
  let count = count + 1
end
* in ps, so that six digits keep the last step
let value_ps = upper * 1e12
let failing_ps = lower * 1e12
let reference_ps = reference * 1e12
echo "${tag}_value_ps = $$&value_ps"
echo "${tag}_failing_ps = $$&failing_ps"
echo "${tag}_reference_ps = $$&reference_ps"
echo "${tag}_steps = $$&count"
