v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_driver: complement and true drive of one phase} 0 -320 0 0 0.6 0.6 {}
N 140 -160 450 -160 {lab=VDD}
N 140 120 450 120 {lab=VSS}
N 220 -160 220 -130 {lab=VDD}
N 220 90 220 120 {lab=VSS}
N 220 -70 220 30 {lab=B}
N 180 -100 160 -100 {lab=IN}
N 160 -100 160 60 {lab=IN}
N 160 60 180 60 {lab=IN}
N 220 -100 250 -100 {lab=VDD}
N 250 -100 250 -160 {lab=VDD}
N 220 60 250 60 {lab=VSS}
N 250 60 250 120 {lab=VSS}
N 420 -160 420 -130 {lab=VDD}
N 420 90 420 120 {lab=VSS}
N 420 -70 420 30 {lab=T}
N 380 -100 360 -100 {lab=B}
N 360 -100 360 60 {lab=B}
N 360 60 380 60 {lab=B}
N 420 -100 450 -100 {lab=VDD}
N 450 -100 450 -160 {lab=VDD}
N 420 60 450 60 {lab=VSS}
N 450 60 450 120 {lab=VSS}
N 100 -20 160 -20 {lab=IN}
N 220 -20 360 -20 {lab=B}
N 420 -20 500 -20 {lab=T}
C {iopin.sym} -60 -160 0 1 {name=p1 lab=VDD}
C {iopin.sym} -60 -120 0 1 {name=p2 lab=VSS}
C {ipin.sym} -60 -60 0 0 {name=p3 lab=IN}
C {opin.sym} 600 -160 0 0 {name=p4 lab=B}
C {opin.sym} 600 -120 0 0 {name=p5 lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=MP1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 60 0 0 {name=MN1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=MP2
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 60 0 0 {name=MN2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 140 -160 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 120 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -20 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} 300 -20 0 1 {name=l4 sig_type=std_logic lab=B}
C {lab_pin.sym} 500 -20 0 1 {name=l5 sig_type=std_logic lab=T}
