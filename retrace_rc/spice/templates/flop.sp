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
$stored_state

.control
set num_threads=1
$points
.endc
.end
