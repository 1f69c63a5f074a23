* wiring of a small front end, figures worked out in tests/test_extracted.tcl
.subckt frontend VDD VSS INP INN OUTP OUTN
XCIN1 SUMP BP sky130_fd_pr__cap_mim_m3_1 l=20 w=20
XCIN2 SUMN BN sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 SUMP VSS 20f
C1 SUMN VSS 18.5e-15
C2 SUMP SUMN 1.5e-15
C3 OUTP SUMP 0.8f
C4 OUTN SUMN 0.7f
C5 BP VSS 12e-15
C6 BN VSS 11.5e-15
C7 BP SUMP 2.2f
C8 BN SUMN 2.6f
C9 OUTP VSS 9f
C10 OUTN VSS 9.4f
c11 sump vss 0.3f
.ends
