* ${tag}: SLEEP_B slew ${related_slew}
* reference SLEEP_B to Q delay with SLEEP_B held high after its rise
alter @vsleep[pwl] = [ 0 0 ${t0} 0 ${reference_s_end} ${rail} ]
tran ${step} ${reference_stop}
meas tran q_cross when v(Q)=${q_mid} ${q_edge}=1
set reference_text = "$$&q_cross"
destroy all
let reference = $$reference_text - ${s_mid}

* bisection of the width between the 50% crossings; a wider pulse works. A pulse shorter than
* its ramp turns at the level where both 50% crossings keep their places.
let lower = ${lower}
let upper = ${upper}
let count = 0
while count < ${steps}
  let trial = (lower + upper) / 2
  let half_sum = (${s_ramp} + trial) / 2
  let climb = (${s_ramp} + half_sum - abs(${s_ramp} - half_sum)) / 2
  let top = ${rail} * climb / ${s_ramp}
  let plateau = (trial - ${s_ramp} + abs(trial - ${s_ramp})) / 2
  let t_top = ${t0} + climb
  let t_turn = t_top + plateau
  let t_last = t_turn + climb
  let deadline = ${s_mid} + ${degrade} * reference
  let t_stop = (t_last + deadline + abs(t_last - deadline)) / 2 + ${settle}
  let t_step = ${step}
  if upper - lower gt ${coarse_width}
    let t_step = ${coarse_step}
  end
  let t_end = t_stop + ${tail_steps} * t_step
  if plateau gt 0
    alter @vsleep[pwl] = [ 0 0 ${t0} 0 $$&t_top $$&top $$&t_turn $$&top $$&t_last 0 ]
  else
    alter @vsleep[pwl] = [ 0 0 ${t0} 0 $$&t_top $$&top $$&t_last 0 ]
  end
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
