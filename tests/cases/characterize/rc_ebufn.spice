* Behavioural three-state buffer with the ports of ebufn_4. A drives Z through 10 kOhm pulling up and
* 5 kOhm pulling down. The pull-up is on while TE_B is below half the supply and the pull-down while it
* is below three quarters, each switching within a thousandth of the TE_B ramp. Z has 2 fF and, while
* the pull-down is off, a 1 MOhm leak to VGND, so the enable, the disable and the charge of Z with the
* driver off have closed forms and the two edges of each differ.
.subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z
ca A VGND 2f
cte TE_B VGND 3f
cz Z VGND 2f
bup up VGND V = min(1, max(0, 0.5 + 1000 * (v(VPWR) / 2 - v(TE_B)) / v(VPWR)))
bdown down VGND V = min(1, max(0, 0.5 + 1000 * (3 * v(VPWR) / 4 - v(TE_B)) / v(VPWR)))
btarget target VGND V = min(v(VPWR), max(0, v(VPWR) / 2 + 1000 * (v(A) - v(VPWR) / 2)))
bdrive VGND Z I = (v(target) - v(Z)) > 0 ? v(up) * (v(target) - v(Z)) / 10k : v(down) * (v(target) - v(Z)) / 5k
bleak Z VGND I = (1 - v(down)) * v(Z) / 1meg
.ends
