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

* OUTPUT HOLD
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12
vhold hold 0 pulse(0 0 0 1p 1p 1n 2n)
vhold_closed hold_closed 0 pulse(0 0 0 1p 1p 1n 2n)
shold $output hold hold_closed 0 hold_switch

* DUT
xdut $ports $subckt
vmeter ${output}_pin $output 0

* LOADS
$loads

.control
set num_threads=1
$points
.endc
.end
