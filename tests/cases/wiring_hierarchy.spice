* csamp kept as a subcircuit, so its wiring on INP is not seen on SUMP
.subckt csamp INP INN VSS
C0 INP VSS 20f
C1 INN VSS 20f
.ends
.subckt frontend VDD VSS
X0 SUMP SUMN VSS csamp
C0 SUMP VSS 10f
C1 SUMN VSS 10f
C2 OUTP VSS 5f
C3 OUTN VSS 5f
C4 BP VSS 10f
C5 BN VSS 10f
.ends
