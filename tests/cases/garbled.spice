* netlist with a device line cut short
.subckt ccpair_small DA DB GA GB S B
XA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W= L=0.5
.ends
