* Pair, input switch and dummy with wiring capacitance on the switch's gate
.subckt noise_roles d g en vdd vss
XM1 d gi s vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.8
XM2 gi en g vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2
XM3 s s s vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.8
Cw1 en vss 2e-15
Cw2 en d 1e-16
RL d vdd 1meg
.ends noise_roles
