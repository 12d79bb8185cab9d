* RC networks $title

* STIMULUS
$sources
$grid

* NETWORKS
$networks

.control
tran $step $stop 0 $step
$inputs
$measures
.endc
.end
