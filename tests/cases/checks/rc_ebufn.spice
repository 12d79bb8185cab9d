* Behavioural three-state buffer with the ports of ebufn_4, for the own checks. A drives Z through 10 kOhm
* pulling up from VPWR and 5 kOhm pulling down into VGND, so each edge draws its current from its own rail.
* The pull-down is on while TE_B is below three quarters of the supply, switching within a thousandth of
* the TE_B ramp. The pull-up turns on in proportion as TE_B falls from half the supply to ground, so the
* enable edge rises more slowly than the A to Z edge into the same load. Z has 2 fF and, while the pull-down
* is off, a 1 MOhm leak to VGND, so every check has a closed form and the two edges of each differ.
.subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z
ca A VGND 2f
cte TE_B VGND 3f
cz Z VGND 2f
bup up VGND V = min(1, max(0, 1 - 2 * v(TE_B) / v(VPWR)))
bdown down VGND V = min(1, max(0, 0.5 + 1000 * (3 * v(VPWR) / 4 - v(TE_B)) / v(VPWR)))
btarget target VGND V = min(v(VPWR), max(0, v(VPWR) / 2 + 1000 * (v(A) - v(VPWR) / 2)))
bpull VPWR Z I = v(up) * max(v(target) - v(Z), 0) / 10k
bpush Z VGND I = v(down) * max(v(Z) - v(target), 0) / 5k
bleak Z VGND I = (1 - v(down)) * v(Z) / 1meg
.ends
