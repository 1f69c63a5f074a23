* Subcircuit cut off in a device line
.subckt noise_garbled a vss
XR1 a vss vss sky130_fd_pr__res_xhigh_po_0p35 l='90
