* CLOCK HISTORY
alterparam qic=$level
alterparam mic=$level
reset
$alters
op
$op_copies
reset
$alters
tran $step $stop 0 $max_step
$measures
$tran_copies
set $variable = "$$&hq"
destroy all
