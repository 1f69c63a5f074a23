* Biased transistor with a resistor and capacitor load
.subckt noise_pair d g vdd vss
XM1 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.8 nf=1 mult=4 m=4
CG g vss 1p
RL d vdd 1meg
CL d vss 1p
.ends noise_pair
