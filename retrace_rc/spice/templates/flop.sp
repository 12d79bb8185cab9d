* $cell $stage, $corner
.include "$models"
.include "$netlist"
.temp $temp

* SUPPLIES
vvpwr vpwr 0 $vdd
vvgnd vgnd 0 0
vvpb vpb 0 $vdd
vvnb vnb 0 0

* STIMULUS
$sources

* DUT
xdut $ports $subckt
$loads

* STORED STATE
.param qic=0 mic=0
.ic $initial

.control
set num_threads=1
$points
.endc
.end
