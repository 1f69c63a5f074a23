* frontend schematic with csamp extracted, written by tests/cases/make_noise_mixed.tcl
.subckt frontend VDD VSS INP INN OUTP OUTN PHIR PHI1 PHI1E PHI2 PHIA CM0 CM1 CM2
*.PININFO VDD:B VSS:B INP:I INN:I PHIR:I PHI1:I PHI1E:I PHI2:I PHIA:I CM0:I CM1:I CM2:I OUTP:O OUTN:O
XDR VDD VSS PHIR RSTB PHIR_T phase_driver
XD1 VDD VSS PHI1 PHI1_B PHI1_T phase_driver
XDE VDD VSS PHI1E PHI1E_B PHI1E_T phase_driver
XD2 VDD VSS PHI2 PHI2_B PHI2_T phase_driver
XDA VDD VSS PHIA PHIA_B EN phase_driver
XMT1 BP PHI1_T INP VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT2 BP PHI1_B INP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT3 BN PHI1_T INN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT4 BN PHI1_B INN VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB1 BP PHI2_T VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB2 BN PHI2_T VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XME1 SUMP PHI1E_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XME2 SUMN PHI1E_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCIN1 SUMP BP sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=4 m=4
XCIN2 SUMN BN sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=4 m=4
XCF1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=2 m=2
XCF2 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=2 m=2
XAMP VDD VSS SUMP SUMN OUTP OUTN RSTB EN CM0 CM1 CM2 csamp
.ends

* expanding   symbol:  phase_driver.sym # of pins=5
.subckt phase_driver VDD VSS IN B T
*.PININFO VDD:B VSS:B IN:I B:O T:O
XMP1 B IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN1 B IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMP2 T B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 T B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  csamp.sym # of pins=11

* csamp, extracted by Magic
.subckt csamp VDD VSS INP INN OUTP OUTN RSTB EN CM0 CM1 CM2
X0 y RSTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.68 pd=4.68 as=0.34 ps=2.34 w=2 l=0.5
X1 n2 CM0 n1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.68 ps=4.68 w=2 l=0.5
X2 VSS EN t2r VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=0.5
X3 t2 t2 t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.68 pd=4.68 as=4.76 ps=32.76 w=2 l=1
X4 net_23_145_40_96 n3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=8
X5 t1 t1 t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.272 pd=2.28 as=2.72 ps=22.8 w=0.8 l=20
X6 t1r net_n7_665_31_66 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X7 OUTP VSS sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X8 t1 t1 t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.272 pd=2.28 as=0 ps=0 w=0.8 l=20
X9 n3 CM1 n2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=0.5
X10 net_n2_665_64_36 x VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X11 t1 INP x VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.14 as=0.136 ps=1.14 w=0.8 l=20
X12 t1 INN y VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.14 as=0.136 ps=1.14 w=0.8 l=20
X13 OUTN y t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=1
X14 net_18_145_36_96 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4
X15 net_6_485_52_66 t2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=19
X16 xz VSS sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X17 net_n1_835_64_36 net_n1_005_32_36 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X18 net_13_145_34_96 n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2
X19 t1 INN y VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.14 as=0.136 ps=1.14 w=0.8 l=20
X20 t1 INP x VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.14 as=0.136 ps=1.14 w=0.8 l=20
X21 t1 t1 t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.14 as=0 ps=0 w=0.8 l=20
X22 t1 t1 t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.14 as=0 ps=0 w=0.8 l=20
X23 yz net_n1_005_32_36 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X24 VDD RSTB t1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.17 pd=1.34 as=0.34 ps=2.68 w=1 l=0.5
X25 t1r EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.68 pd=4.68 as=0.34 ps=2.34 w=2 l=0.5
X26 net_n2_665_64_36 net_0_655_32_36 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X27 x INP t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.14 as=0.136 ps=1.14 w=0.8 l=20
X28 y INN t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.14 as=0.136 ps=1.14 w=0.8 l=20
X29 OUTN RSTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.68 pd=4.68 as=0.34 ps=2.34 w=2 l=0.5
X30 net_8_145_52_66 n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=19
X31 OUTN VSS sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X32 t2 RSTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.34 pd=2.68 as=0.17 ps=1.34 w=1 l=0.5
X33 net_n8_495_63_66 net_n7_665_31_66 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X34 y INN t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.14 as=0.136 ps=1.14 w=0.8 l=20
X35 x INP t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.14 as=0.136 ps=1.14 w=0.8 l=20
X36 OUTP x t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=1
X37 net_6_485_52_66 net_7_315_31_66 VSS sky130_fd_pr__res_xhigh_po_0p35 l=19
X38 net_n1_835_64_36 y VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X39 t2 t2 t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0 ps=0 w=2 l=1
X40 net_23_145_40_96 t2r VSS sky130_fd_pr__res_xhigh_po_0p35 l=8
X41 VDD RSTB x VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.68 ps=4.68 w=2 l=0.5
X42 net_8_145_52_66 net_7_315_31_66 VSS sky130_fd_pr__res_xhigh_po_0p35 l=19
X43 t2r CM2 n3 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=0.5
X44 VDD RSTB OUTP VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.68 ps=4.68 w=2 l=0.5
X45 t2 y OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=1
X46 t2 x OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=1
X47 net_18_145_36_96 n3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4
X48 INP y sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X49 t2 y OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=1
X50 xz net_0_655_32_36 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X51 t2 x OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=1
X52 OUTP x t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=1
X53 OUTN y t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.34 pd=2.34 as=0.34 ps=2.34 w=2 l=1
X54 net_n8_495_63_66 t1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
X55 net_13_145_34_96 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2
X56 INN x sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X57 yz VSS sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Cw0 CM0 CM1 6.6097e-16
Cw1 CM0 EN 2.31e-17
Cw2 CM0 VSS 7.7343e-16
Cw3 CM0 n1 7.678e-17
Cw4 CM0 n2 7.682e-17
Cw5 CM0 t1 3.46e-18
Cw6 CM0 y 4.79e-18
Cw7 CM1 CM2 5.9799e-16
Cw8 CM1 EN 3.44e-17
Cw9 CM1 VSS 3.9532e-16
Cw10 CM1 n2 7.678e-17
Cw11 CM1 n3 7.678e-17
Cw12 CM1 t1 3.04e-18
Cw13 CM1 y 4.21e-18
Cw14 CM2 EN 5.9799e-16
Cw15 CM2 VSS 3.8145e-16
Cw16 CM2 n3 7.678e-17
Cw17 CM2 t1 2.71e-18
Cw18 CM2 t2r 7.678e-17
Cw19 CM2 y 3.76e-18
Cw20 EN VSS 1.21567e-15
Cw21 EN t1 4.01e-18
Cw22 EN t1r 7.678e-17
Cw23 EN t2r 7.678e-17
Cw24 EN y 5.54e-18
Cw25 INN INP 4.35016e-15
Cw26 INN VSS 2.62862e-14
Cw27 INN t1 3.22055e-15
Cw28 INN x 2.30825e-15
Cw29 INN y 1.6861e-15
Cw30 INP VSS 2.59861e-14
Cw31 INP t1 2.87708e-15
Cw32 INP x 2.84614e-15
Cw33 INP y 1.71461e-15
Cw34 OUTN OUTP 4.55228e-15
Cw35 OUTN RSTB 1.3202e-16
Cw36 OUTN VDD 5.5699e-16
Cw37 OUTN VSS 5.57191e-14
Cw38 OUTN n3 4.84e-18
Cw39 OUTN net_n1_005_32_36 1.52e-18
Cw40 OUTN t1 5.0705e-16
Cw41 OUTN t1r 6.936e-17
Cw42 OUTN t2 2.04947e-15
Cw43 OUTN t2r 4.67e-18
Cw44 OUTN x 2.6895e-16
Cw45 OUTN xz 9.7249e-16
Cw46 OUTN y 9.6663e-16
Cw47 OUTN yz 3.01158e-15
Cw48 OUTP RSTB 6.3895e-16
Cw49 OUTP VDD 4.997e-16
Cw50 OUTP VSS 5.52911e-14
Cw51 OUTP net_n2_665_64_36 1.52e-18
Cw52 OUTP net_n7_665_31_66 9.64e-18
Cw53 OUTP net_n8_495_63_66 4.02e-18
Cw54 OUTP t1 7.4933e-16
Cw55 OUTP t1r 2.1334e-16
Cw56 OUTP t2 9.9781e-16
Cw57 OUTP x 3.3104e-15
Cw58 OUTP xz 7.1275e-16
Cw59 OUTP y 3.1668e-16
Cw60 RSTB VDD 2.0478e-15
Cw61 RSTB VSS 4.6992e-16
Cw62 RSTB t1 1.0959e-16
Cw63 RSTB t2 5.552e-17
Cw64 RSTB x 7.171e-17
Cw65 RSTB y 8.838e-17
Cw66 VDD VSS 1.08198e-14
Cw67 VDD t1 3.3527e-16
Cw68 VDD t2 4.3346e-16
Cw69 VDD x 6.277e-16
Cw70 VDD y 4.9243e-16
Cw71 VSS n1 5.9152e-15
Cw72 VSS n2 4.14906e-15
Cw73 VSS n3 4.06741e-15
Cw74 VSS net_0_655_32_36 6.0301e-16
Cw75 VSS net_13_145_34_96 1.11305e-15
Cw76 VSS net_18_145_36_96 1.13812e-15
Cw77 VSS net_23_145_40_96 1.14783e-15
Cw78 VSS net_6_485_52_66 8.1972e-16
Cw79 VSS net_7_315_31_66 4.7235e-16
Cw80 VSS net_8_145_52_66 8.2204e-16
Cw81 VSS net_n1_005_32_36 9.9927e-16
Cw82 VSS net_n1_835_64_36 5.94e-16
Cw83 VSS net_n2_665_64_36 9.713e-16
Cw84 VSS net_n7_665_31_66 7.8467e-16
Cw85 VSS net_n8_495_63_66 8.0482e-16
Cw86 VSS t1 3.63242e-14
Cw87 VSS t1r 4.07748e-15
Cw88 VSS t2 6.67711e-15
Cw89 VSS t2r 3.63879e-15
Cw90 VSS x 1.36156e-14
Cw91 VSS xz 4.73418e-14
Cw92 VSS y 1.47783e-14
Cw93 VSS yz 4.7429e-14
Cw94 n1 n2 5.544e-15
Cw95 n1 n3 4.63e-18
Cw96 n1 net_13_145_34_96 9.868e-17
Cw97 n1 net_6_485_52_66 1.208e-17
Cw98 n1 net_7_315_31_66 3.8052e-16
Cw99 n1 net_8_145_52_66 1.0618e-16
Cw100 n1 t1r 2.3361e-16
Cw101 n1 t2 1.28531e-15
Cw102 n2 n3 5.28332e-15
Cw103 n2 net_13_145_34_96 9.868e-17
Cw104 n2 net_18_145_36_96 9.241e-17
Cw105 n2 t1r 2.7682e-16
Cw106 n2 t2r 1.93e-18
Cw107 n3 net_18_145_36_96 9.241e-17
Cw108 n3 net_23_145_40_96 9.065e-17
Cw109 n3 t1r 8.5167e-16
Cw110 n3 t2r 4.54754e-15
Cw111 net_0_655_32_36 net_7_315_31_66 2.75e-18
Cw112 net_0_655_32_36 net_n1_005_32_36 6.9477e-16
Cw113 net_0_655_32_36 net_n7_665_31_66 2.14e-18
Cw114 net_0_655_32_36 xz 1.0617e-16
Cw115 net_0_655_32_36 y 2.035e-17
Cw116 net_0_655_32_36 yz 5.44e-18
Cw117 net_13_145_34_96 net_18_145_36_96 1.01e-18
Cw118 net_23_145_40_96 t2r 9.039e-17
Cw119 net_6_485_52_66 net_8_145_52_66 3.6375e-16
Cw120 net_6_485_52_66 t2 1.0592e-16
Cw121 net_7_315_31_66 t2 3.8038e-16
Cw122 net_8_145_52_66 t2 1.208e-17
Cw123 net_n1_005_32_36 t2 4.91e-18
Cw124 net_n1_005_32_36 x 1.11e-18
Cw125 net_n1_005_32_36 xz 6.034e-17
Cw126 net_n1_005_32_36 y 3.7259e-16
Cw127 net_n1_005_32_36 yz 8.951e-17
Cw128 net_n1_835_64_36 net_n2_665_64_36 6.9477e-16
Cw129 net_n1_835_64_36 t1r 1.389e-17
Cw130 net_n1_835_64_36 x 5.44e-18
Cw131 net_n1_835_64_36 xz 2.035e-17
Cw132 net_n1_835_64_36 y 1.0642e-16
Cw133 net_n2_665_64_36 t1r 3.837e-17
Cw134 net_n2_665_64_36 x 8.971e-17
Cw135 net_n2_665_64_36 xz 3.7259e-16
Cw136 net_n2_665_64_36 y 6.032e-17
Cw137 net_n2_665_64_36 yz 1.11e-18
Cw138 net_n7_665_31_66 t1 3.8038e-16
Cw139 net_n7_665_31_66 x 9.04e-18
Cw140 net_n8_495_63_66 t1 1.0835e-16
Cw141 net_n8_495_63_66 t1r 3.4498e-16
Cw142 t1 t1r 2.3564e-16
Cw143 t1 t2 8.5283e-16
Cw144 t1 x 4.77872e-15
Cw145 t1 y 4.52353e-15
Cw146 t1r t2 2.8263e-16
Cw147 t1r t2r 9.0899e-16
Cw148 t1r x 5.666e-17
Cw149 t1r xz 5.81e-18
Cw150 t1r y 6.09e-17
Cw151 t1r yz 5.8e-18
Cw152 t2 x 1.05512e-15
Cw153 t2 y 1.33169e-15
Cw154 x y 2.62907e-14
Cw155 xz y 8.316e-16
Cw156 xz yz 4.58701e-15
.ends csamp
