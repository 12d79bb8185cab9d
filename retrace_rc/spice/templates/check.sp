* $cell $check, $corner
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$points
.endc
.end
