* Behavioural inverter with the ports of inv_1: a 2 fF input with a 1 MOhm leak to VGND,
* a gain of 1000 about half the supply and a linear output resistance of 10 kOhm pulling up
* and 5 kOhm pulling down, so every table entry and both pin charges have a closed form.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
ca A VGND 2f
rleak A VGND 1meg
bout VGND Y I = ((min(v(VPWR), max(0, v(VPWR) / 2 - 1000 * (v(A) - v(VPWR) / 2))) - v(Y)) > 0) ? (min(v(VPWR), max(0, v(VPWR) / 2 - 1000 * (v(A) - v(VPWR) / 2))) - v(Y)) / 10k : (min(v(VPWR), max(0, v(VPWR) / 2 - 1000 * (v(A) - v(VPWR) / 2))) - v(Y)) / 5k
.ends
