alterparam qic=$q_start
alterparam mic=$m_start
reset
$alters
tran $step $stop 0 $step
$measures
echo "point id=$id $echo"
destroy all
