* Behavioural master-slave flip-flop with the ports of sky130_fd_sc_hd__dfxtp_1. Each latch is a resistor into a
* capacitor that the clock connects at half the supply with a steep tanh, read by a comparator at half the supply,
* so setup, hold, pulse width and CLK to Q are RC crossings.
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q

* INPUT PINS
c_clk CLK VGND 3f
c_d D VGND 2f

* MASTER
b_master_switch D m i=(v(D)-v(m))/10k*(1-tanh(4000*(v(CLK)-v(VPWR)/2)))/2
c_master m VGND 10f
b_master master_out VGND v=v(VPWR)*(1+tanh(4000*(v(m)-v(VPWR)/2)))/2
r_master_n m_n VGND 1e6
c_master_n m_n VGND 1f

* SLAVE
b_slave_switch master_out s i=(v(master_out)-v(s))/5k*(1+tanh(4000*(v(CLK)-v(VPWR)/2)))/2
c_slave s VGND 6f
r_slave_n s_n VGND 1e6
c_slave_n s_n VGND 1f

* OUTPUT
b_q q_drive VGND v=v(VPWR)*(1+tanh(4000*(v(s)-v(VPWR)/2)))/2
r_q q_drive Q 8k
c_q Q VGND 1f
.ends
