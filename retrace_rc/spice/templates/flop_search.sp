$reference_history
reset
$reference_alters
tran $step $stop 0 $max_step
meas tran dref trig v($clock) val=$clock_threshold rise=1 targ v($q) val=$q_threshold $q_edge=1
meas tran qref find v($q) at=$end
set dref_value = "$$&dref"
set qref_value = "$$&qref"
destroy all
$trial_history
reset
$static_alters
let pass = 0
let low = $window_low
let high = $window_high
while pass lt $passes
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
let pass = pass + 1
if low gt $window_low and high lt $window_high
  break
end
if pass lt $passes
  let low = $low
  let high = $high
end
end
echo "point id=$id value=$$&high low=$$&low passes=$$&pass dref=$$dref_value qref=$$qref_value qstart=$$reference_qstart qstart_trials=$$trials_qstart"
