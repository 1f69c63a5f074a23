v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {frontend: charge-steering switched-capacitor front end} -500 -960 0 0 0.8 0.8 {}
N -180 -700 -200 -700 {lab=PHIR}
N -20 -720 0 -720 {lab=RSTB}
N -20 -680 0 -680 {lab=PHIR_T}
N -100 -770 -100 -790 {lab=VDD}
N -100 -630 -100 -610 {lab=VSS}
N -180 -480 -200 -480 {lab=PHI1}
N -20 -500 0 -500 {lab=PHI1_B}
N -20 -460 0 -460 {lab=PHI1_T}
N -100 -550 -100 -570 {lab=VDD}
N -100 -410 -100 -390 {lab=VSS}
N -180 -260 -200 -260 {lab=PHI1E}
N -20 -280 0 -280 {lab=PHI1E_B}
N -20 -240 0 -240 {lab=PHI1E_T}
N -100 -330 -100 -350 {lab=VDD}
N -100 -190 -100 -170 {lab=VSS}
N -180 -40 -200 -40 {lab=PHI2}
N -20 -60 0 -60 {lab=PHI2_B}
N -20 -20 0 -20 {lab=PHI2_T}
N -100 -110 -100 -130 {lab=VDD}
N -100 30 -100 50 {lab=VSS}
N -180 180 -200 180 {lab=PHIA}
N -20 160 0 160 {lab=PHIA_B}
N -20 200 0 200 {lab=EN}
N -100 110 -100 90 {lab=VDD}
N -100 250 -100 270 {lab=VSS}
N 320 -370 320 -400 {lab=BP}
N 560 -370 560 -400 {lab=BP}
N 780 -370 780 -400 {lab=BP}
N 320 -400 880 -400 {lab=BP}
N 320 -310 320 -280 {lab=INP}
N 560 -310 560 -280 {lab=INP}
N 240 -280 560 -280 {lab=INP}
N 280 -340 260 -340 {lab=PHI1_T}
N 520 -340 500 -340 {lab=PHI1_B}
N 740 -340 720 -340 {lab=PHI2_T}
N 320 -340 340 -340 {lab=VSS}
N 560 -340 580 -340 {lab=VDD}
N 780 -340 800 -340 {lab=VSS}
N 780 -310 780 -290 {lab=VSS}
N 880 -460 880 -500 {lab=SUMP}
N 880 -500 1220 -500 {lab=SUMP}
N 1020 -630 1020 -650 {lab=VDD}
N 1020 -570 1020 -500 {lab=SUMP}
N 980 -600 960 -600 {lab=PHI1E_B}
N 1020 -600 1040 -600 {lab=VDD}
N 1140 -500 1140 -680 {lab=SUMP}
N 1200 -680 1240 -680 {lab=OUTN}
N 320 430 320 400 {lab=BN}
N 560 430 560 400 {lab=BN}
N 780 430 780 400 {lab=BN}
N 320 400 880 400 {lab=BN}
N 320 490 320 520 {lab=INN}
N 560 490 560 520 {lab=INN}
N 240 520 560 520 {lab=INN}
N 280 460 260 460 {lab=PHI1_T}
N 520 460 500 460 {lab=PHI1_B}
N 740 460 720 460 {lab=PHI2_T}
N 320 460 340 460 {lab=VSS}
N 560 460 580 460 {lab=VDD}
N 780 460 800 460 {lab=VSS}
N 780 490 780 510 {lab=VSS}
N 880 340 880 300 {lab=SUMN}
N 880 300 1220 300 {lab=SUMN}
N 1020 170 1020 150 {lab=VDD}
N 1020 230 1020 300 {lab=SUMN}
N 980 200 960 200 {lab=PHI1E_B}
N 1020 200 1040 200 {lab=VDD}
N 1140 300 1140 120 {lab=SUMN}
N 1200 120 1240 120 {lab=OUTP}
N 1300 -220 1270 -220 {lab=SUMP}
N 1300 -180 1270 -180 {lab=SUMN}
N 1300 -140 1270 -140 {lab=RSTB}
N 1300 -100 1270 -100 {lab=EN}
N 1300 -60 1270 -60 {lab=CM0}
N 1300 -20 1270 -20 {lab=CM1}
N 1300 20 1270 20 {lab=CM2}
N 1600 -120 1630 -120 {lab=OUTP}
N 1600 -80 1630 -80 {lab=OUTN}
N 1450 -280 1450 -300 {lab=VDD}
N 1450 80 1450 100 {lab=VSS}
C {iopin.sym} -500 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -500 -760 0 1 {name=p2 lab=VSS}
C {ipin.sym} -500 -720 0 0 {name=p3 lab=INP}
C {ipin.sym} -500 -680 0 0 {name=p4 lab=INN}
C {ipin.sym} -500 -640 0 0 {name=p5 lab=PHIR}
C {ipin.sym} -500 -600 0 0 {name=p6 lab=PHI1}
C {ipin.sym} -500 -560 0 0 {name=p7 lab=PHI1E}
C {ipin.sym} -500 -520 0 0 {name=p8 lab=PHI2}
C {ipin.sym} -500 -480 0 0 {name=p9 lab=PHIA}
C {ipin.sym} -500 -440 0 0 {name=p10 lab=CM0}
C {ipin.sym} -500 -400 0 0 {name=p11 lab=CM1}
C {ipin.sym} -500 -360 0 0 {name=p12 lab=CM2}
C {opin.sym} 1800 -800 0 0 {name=p13 lab=OUTP}
C {opin.sym} 1800 -760 0 0 {name=p14 lab=OUTN}
C {phase_driver.sym} -100 -700 0 0 {name=XDR}
C {phase_driver.sym} -100 -480 0 0 {name=XD1}
C {phase_driver.sym} -100 -260 0 0 {name=XDE}
C {phase_driver.sym} -100 -40 0 0 {name=XD2}
C {phase_driver.sym} -100 180 0 0 {name=XDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -340 0 0 {name=MT1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 -340 2 1 {name=MT2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 460 0 0 {name=MT3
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 460 2 1 {name=MT4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -340 0 0 {name=MB1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 460 0 0 {name=MB2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -600 0 0 {name=ME1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 200 0 0 {name=ME2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -430 0 0 {name=CIN1 model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 370 0 0 {name=CIN2 model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1170 -680 3 0 {name=CF1 model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1170 120 3 0 {name=CF2 model=cap_mim_m3_1 W=20 L=20 MF=2 spiceprefix=X}
C {csamp.sym} 1450 -100 0 0 {name=XAMP}
C {lab_pin.sym} -200 -700 0 0 {name=l1 sig_type=std_logic lab=PHIR}
C {lab_pin.sym} 0 -720 0 1 {name=l2 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 0 -680 0 1 {name=l3 sig_type=std_logic lab=PHIR_T}
C {lab_pin.sym} -100 -790 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 -610 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 -480 0 0 {name=l6 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 0 -500 0 1 {name=l7 sig_type=std_logic lab=PHI1_B}
C {lab_pin.sym} 0 -460 0 1 {name=l8 sig_type=std_logic lab=PHI1_T}
C {lab_pin.sym} -100 -570 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 -390 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 -260 0 0 {name=l11 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 0 -280 0 1 {name=l12 sig_type=std_logic lab=PHI1E_B}
C {lab_pin.sym} 0 -240 0 1 {name=l13 sig_type=std_logic lab=PHI1E_T}
C {lab_pin.sym} -100 -350 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 -170 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 -40 0 0 {name=l16 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 0 -60 0 1 {name=l17 sig_type=std_logic lab=PHI2_B}
C {lab_pin.sym} 0 -20 0 1 {name=l18 sig_type=std_logic lab=PHI2_T}
C {lab_pin.sym} -100 -130 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 50 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 180 0 0 {name=l21 sig_type=std_logic lab=PHIA}
C {lab_pin.sym} 0 160 0 1 {name=l22 sig_type=std_logic lab=PHIA_B}
C {lab_pin.sym} 0 200 0 1 {name=l23 sig_type=std_logic lab=EN}
C {lab_pin.sym} -100 90 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 270 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -280 0 0 {name=l26 sig_type=std_logic lab=INP}
C {lab_pin.sym} 260 -340 0 0 {name=l27 sig_type=std_logic lab=PHI1_T}
C {lab_pin.sym} 500 -340 0 0 {name=l28 sig_type=std_logic lab=PHI1_B}
C {lab_pin.sym} 720 -340 0 0 {name=l29 sig_type=std_logic lab=PHI2_T}
C {lab_pin.sym} 340 -340 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -340 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -340 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -290 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -400 0 1 {name=l34 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1220 -500 0 1 {name=l35 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1020 -650 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -600 0 0 {name=l37 sig_type=std_logic lab=PHI1E_B}
C {lab_pin.sym} 1040 -600 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 -680 0 1 {name=l39 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 240 520 0 0 {name=l40 sig_type=std_logic lab=INN}
C {lab_pin.sym} 260 460 0 0 {name=l41 sig_type=std_logic lab=PHI1_T}
C {lab_pin.sym} 500 460 0 0 {name=l42 sig_type=std_logic lab=PHI1_B}
C {lab_pin.sym} 720 460 0 0 {name=l43 sig_type=std_logic lab=PHI2_T}
C {lab_pin.sym} 340 460 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 460 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 460 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 510 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 400 0 1 {name=l48 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1220 300 0 1 {name=l49 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1020 150 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 200 0 0 {name=l51 sig_type=std_logic lab=PHI1E_B}
C {lab_pin.sym} 1040 200 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 120 0 1 {name=l53 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1270 -220 0 0 {name=l54 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 1270 -180 0 0 {name=l55 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1270 -140 0 0 {name=l56 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1270 -100 0 0 {name=l57 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1270 -60 0 0 {name=l58 sig_type=std_logic lab=CM0}
C {lab_pin.sym} 1270 -20 0 0 {name=l59 sig_type=std_logic lab=CM1}
C {lab_pin.sym} 1270 20 0 0 {name=l60 sig_type=std_logic lab=CM2}
C {lab_pin.sym} 1630 -120 0 1 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1630 -80 0 1 {name=l62 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1450 -300 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1450 100 0 0 {name=l64 sig_type=std_logic lab=VSS}
