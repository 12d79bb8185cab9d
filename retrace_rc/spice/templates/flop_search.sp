alterparam qic=$q_reference
alterparam mic=$m_reference
reset
$reference_alters
tran $step $stop 0 $max_step
meas tran dref trig v($clock) val=$clock_threshold rise=1 targ v($q) val=$q_threshold $q_edge=1
meas tran qref find v($q) at=$end
set dref_value = "$$&dref"
set qref_value = "$$&qref"
destroy all
alterparam qic=$q_start
alterparam mic=$m_start
reset
$static_alters
let low = $low
let high = $high
repeat $steps
  let trial = (low + high) / 2
$trial_lets
$trial_alters
  let late = $capture_time + $$dref_value * $late_factor
  tran $step $stop 0 $max_step
  meas tran qlate find v($q) at=$$&late
  meas tran qend find v($q) at=$end
  set qlate_value = "$$&qlate"
  set qend_value = "$$&qend"
  destroy all
  let qlate = $$qlate_value
  let qend = $$qend_value
  if qlate $late_test and qend $end_test
    let high = trial
  else
    let low = trial
  end
end
echo "point id=$id value=$$&high low=$$&low dref=$$dref_value qref=$$qref_value"
