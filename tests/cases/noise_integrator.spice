* Transistor integrating its drain current on a capacitor
.subckt noise_integrator d g vss
XM1 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.8 nf=1 mult=4 m=4
CG g vss 1p
CI d vss 1p
.ends noise_integrator
