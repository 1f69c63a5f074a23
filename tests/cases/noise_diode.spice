* Element of a kind that the noise bench does not know
.subckt noise_diode a vss
D1 a vss nokit_diode
R1 a vss 10k
.ends noise_diode
