* no wiring on BN
.subckt frontend VDD VSS
C0 SUMP VSS 10f
C1 SUMN VSS 10f
C2 OUTP SUMP 0.5f
C3 OUTN SUMN 0.5f
C4 BP VSS 10f
.ends
