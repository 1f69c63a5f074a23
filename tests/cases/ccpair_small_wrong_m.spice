* ccpair_small with the dummy's m changed from 2 to 4
.subckt ccpair_small DA DB GA GB S B
XA DA GA S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=4
XB DB GB S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=4
XDUMMY S S S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 m=4
.ends
