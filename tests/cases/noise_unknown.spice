* Transistor of a model that the noise bench does not know
.subckt noise_unknown d g vss
XM1 d g vss vss nokit_nfet l=1 w=1
C1 d vss 1p
.ends noise_unknown
