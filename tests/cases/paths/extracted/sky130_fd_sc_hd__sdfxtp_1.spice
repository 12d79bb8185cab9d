../../flops/sky130_fd_sc_hd__sdfxtp_1.spice