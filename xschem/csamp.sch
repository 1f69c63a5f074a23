v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csamp: two-stage charge-steering amplifier} 0 -720 0 0 0.8 0.8 {}
N 160 -500 180 -500 {lab=RSTB}
N 220 -500 250 -500 {lab=VDD}
N 220 -580 220 -530 {lab=VDD}
N 400 -500 420 -500 {lab=RSTB}
N 460 -500 490 -500 {lab=VDD}
N 460 -580 460 -530 {lab=VDD}
N 720 -500 740 -500 {lab=RSTB}
N 650 -500 680 -500 {lab=VDD}
N 680 -580 680 -530 {lab=VDD}
N 220 -580 680 -580 {lab=VDD}
N 960 -500 980 -500 {lab=RSTB}
N 1020 -500 1050 -500 {lab=VDD}
N 1020 -580 1020 -530 {lab=VDD}
N 1200 -500 1220 -500 {lab=RSTB}
N 1260 -500 1290 -500 {lab=VDD}
N 1260 -580 1260 -530 {lab=VDD}
N 1520 -500 1540 -500 {lab=RSTB}
N 1450 -500 1480 -500 {lab=VDD}
N 1480 -580 1480 -530 {lab=VDD}
N 1020 -580 1480 -580 {lab=VDD}
N 680 -580 1020 -580 {lab=VDD}
N 140 -580 220 -580 {lab=VDD}
N 160 60 180 60 {lab=INP}
N 720 60 740 60 {lab=INN}
N 220 60 250 60 {lab=VSS}
N 650 60 680 60 {lab=VSS}
N 220 -470 220 30 {lab=X}
N 680 -470 680 30 {lab=Y}
N 220 90 220 140 {lab=T1}
N 680 90 680 140 {lab=T1}
N 220 140 680 140 {lab=T1}
N 460 -470 460 140 {lab=T1}
N 220 -400 340 -400 {lab=X}
N 340 -400 340 -360 {lab=X}
N 580 -400 680 -400 {lab=Y}
N 580 -400 580 -360 {lab=Y}
N 360 -330 380 -330 {lab=VSS}
N 540 -330 560 -330 {lab=VSS}
N 340 -300 340 -270 {lab=XZ}
N 580 -300 580 -270 {lab=YZ}
N 340 -210 340 -190 {lab=VSS}
N 580 -210 580 -190 {lab=VSS}
N 340 -110 340 -90 {lab=INN}
N 580 -110 580 -90 {lab=INP}
N 220 -30 340 -30 {lab=X}
N 580 -30 680 -30 {lab=Y}
N 960 60 980 60 {lab=X}
N 1520 60 1540 60 {lab=Y}
N 1020 60 1050 60 {lab=VSS}
N 1450 60 1480 60 {lab=VSS}
N 1020 -470 1020 30 {lab=OUTP}
N 1480 -470 1480 30 {lab=OUTN}
N 1020 90 1020 140 {lab=T2}
N 1480 90 1480 140 {lab=T2}
N 1020 140 1480 140 {lab=T2}
N 1260 -470 1260 140 {lab=T2}
N 1020 -400 1140 -400 {lab=OUTP}
N 1140 -400 1140 -270 {lab=OUTP}
N 1380 -400 1480 -400 {lab=OUTN}
N 1380 -400 1380 -270 {lab=OUTN}
N 1140 -210 1140 -190 {lab=VSS}
N 1380 -210 1380 -190 {lab=VSS}
N 980 -100 1020 -100 {lab=OUTP}
N 1480 -100 1520 -100 {lab=OUTN}
N 460 140 460 170 {lab=T1}
N 480 200 500 200 {lab=VSS}
N 1260 140 1260 170 {lab=T2}
N 1280 200 1300 200 {lab=VSS}
N 1260 230 1260 270 {lab=N1}
N 1280 300 1300 300 {lab=VSS}
N 1260 330 1260 370 {lab=N2}
N 1280 400 1300 400 {lab=VSS}
N 1260 430 1260 470 {lab=N3}
N 1280 500 1300 500 {lab=VSS}
N 460 230 460 570 {lab=T1R}
N 1260 530 1260 570 {lab=T2R}
N 400 600 420 600 {lab=EN}
N 460 600 490 600 {lab=VSS}
N 460 630 460 680 {lab=VSS}
N 1200 600 1220 600 {lab=EN}
N 1260 600 1290 600 {lab=VSS}
N 1260 630 1260 680 {lab=VSS}
N 380 680 1260 680 {lab=VSS}
N 1040 270 1260 270 {lab=N1}
N 1040 330 1260 330 {lab=N2}
N 980 300 1000 300 {lab=CM0}
N 1040 300 1070 300 {lab=VSS}
N 1040 370 1260 370 {lab=N2}
N 1040 430 1260 430 {lab=N3}
N 980 400 1000 400 {lab=CM1}
N 1040 400 1070 400 {lab=VSS}
N 1040 470 1260 470 {lab=N3}
N 1040 530 1260 530 {lab=T2R}
N 980 500 1000 500 {lab=CM2}
N 1040 500 1070 500 {lab=VSS}
C {iopin.sym} -60 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} -60 -520 0 1 {name=p2 lab=VSS}
C {ipin.sym} -60 -440 0 0 {name=p3 lab=INP}
C {ipin.sym} -60 -400 0 0 {name=p4 lab=INN}
C {opin.sym} 1680 -560 0 0 {name=p5 lab=OUTP}
C {opin.sym} 1680 -520 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -60 -360 0 0 {name=p7 lab=RSTB}
C {ipin.sym} -60 -320 0 0 {name=p8 lab=EN}
C {ipin.sym} -60 -280 0 0 {name=p9 lab=CM0}
C {ipin.sym} -60 -240 0 0 {name=p10 lab=CM1}
C {ipin.sym} -60 -200 0 0 {name=p11 lab=CM2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 60 0 0 {name=M1
L=20
W=0.8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 60 0 1 {name=M2
L=20
W=0.8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 60 0 0 {name=M3
L=1
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 60 0 1 {name=M4
L=1
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -500 0 0 {name=M5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -500 0 1 {name=M6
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -500 0 0 {name=M7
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -500 0 1 {name=M8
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -500 0 0 {name=M9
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -500 0 0 {name=M10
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 600 0 0 {name=M11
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 600 0 0 {name=M12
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 340 -330 2 0 {name=RZ1
L=90
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 -330 2 1 {name=RZ2
L=90
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -240 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -240 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -60 0 0 {name=CM1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -60 0 0 {name=CM2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -240 0 0 {name=C3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -240 0 0 {name=C4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 200 2 0 {name=RT1
L=90
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 200 2 0 {name=RCM0
L=76
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 300 2 0 {name=RCM1
L=4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 400 2 0 {name=RCM2
L=8
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 500 2 0 {name=RCM3
L=16
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 300 0 0 {name=MS0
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 400 0 0 {name=MS1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 500 0 0 {name=MS2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 160 -500 0 0 {name=l1 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 250 -500 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -500 0 0 {name=l3 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 490 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -500 0 1 {name=l5 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 650 -500 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -500 0 0 {name=l7 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1050 -500 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -500 0 0 {name=l9 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1290 -500 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -500 0 1 {name=l11 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1450 -500 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 -580 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 60 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 740 60 0 1 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 250 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 60 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -330 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -330 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -190 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -190 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -110 0 1 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 580 -110 0 0 {name=l23 sig_type=std_logic lab=INP}
C {lab_pin.sym} 960 60 0 0 {name=l24 sig_type=std_logic lab=X}
C {lab_pin.sym} 1540 60 0 1 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1050 60 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 60 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -190 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -190 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -100 0 0 {name=l30 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1520 -100 0 1 {name=l31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 500 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 200 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 300 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 400 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 600 0 0 {name=l37 sig_type=std_logic lab=EN}
C {lab_pin.sym} 490 600 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 600 0 0 {name=l39 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1290 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 680 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l42 sig_type=std_logic lab=CM0}
C {lab_pin.sym} 1070 300 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l44 sig_type=std_logic lab=CM1}
C {lab_pin.sym} 1070 400 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 500 0 0 {name=l46 sig_type=std_logic lab=CM2}
C {lab_pin.sym} 1070 500 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l48 sig_type=std_logic lab=X}
C {lab_pin.sym} 680 -200 0 1 {name=l49 sig_type=std_logic lab=Y}
C {lab_pin.sym} 340 -290 0 1 {name=l50 sig_type=std_logic lab=XZ}
C {lab_pin.sym} 580 -290 0 0 {name=l51 sig_type=std_logic lab=YZ}
C {lab_pin.sym} 300 140 0 0 {name=l52 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1100 140 0 0 {name=l53 sig_type=std_logic lab=T2}
C {lab_pin.sym} 460 400 0 1 {name=l54 sig_type=std_logic lab=T1R}
C {lab_pin.sym} 1160 270 0 0 {name=l55 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1160 330 0 0 {name=l56 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1160 430 0 0 {name=l57 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1160 530 0 0 {name=l58 sig_type=std_logic lab=T2R}
