$alters
tran $step $stop 0 $step
wrdata $waves $vectors
echo "point id=$id"
destroy all
