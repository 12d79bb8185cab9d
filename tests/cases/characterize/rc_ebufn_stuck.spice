* Behavioural three-state buffer with the ports of ebufn_4 whose driver never turns off: TE_B is not connected.
.subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z
ca A VGND 2f
cte TE_B VGND 3f
cz Z VGND 2f
btarget target VGND V = min(v(VPWR), max(0, v(VPWR) / 2 + 1000 * (v(A) - v(VPWR) / 2)))
bdrive VGND Z I = (v(target) - v(Z)) > 0 ? (v(target) - v(Z)) / 10k : (v(target) - v(Z)) / 5k
.ends
