* Resistor across a capacitor
.subckt noise_rc a vss
XR1 a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=90 mult=1 m=1
C1 a vss 1p
.ends noise_rc
