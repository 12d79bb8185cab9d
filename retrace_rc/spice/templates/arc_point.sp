$alters
tran $step $stop 0 $step
$measures
echo "point id=$id $echo"
destroy all
