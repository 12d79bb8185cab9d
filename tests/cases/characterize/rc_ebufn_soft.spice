* Behavioural three-state buffer with the ports of ebufn_4 whose driver turns off gradually. The pull-up share
* falls from 1 to 0 as TE_B rises from a quarter to three quarters of the supply, and the pull-down share as it
* rises from half the supply to the full supply. With Z held at half the supply, the current of each edge falls
* linearly along the TE_B ramp, less a 1 MOhm leak to VGND that grows as the pull-down turns off.
.subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z
ca A VGND 2f
cte TE_B VGND 3f
cz Z VGND 2f
bup up VGND V = min(1, max(0, 0.5 + 2 * (v(VPWR) / 2 - v(TE_B)) / v(VPWR)))
bdown down VGND V = min(1, max(0, 0.5 + 2 * (3 * v(VPWR) / 4 - v(TE_B)) / v(VPWR)))
btarget target VGND V = min(v(VPWR), max(0, v(VPWR) / 2 + 1000 * (v(A) - v(VPWR) / 2)))
bdrive VGND Z I = (v(target) - v(Z)) > 0 ? v(up) * (v(target) - v(Z)) / 10k : v(down) * (v(target) - v(Z)) / 5k
bleak Z VGND I = (1 - v(down)) * v(Z) / 1meg
.ends
