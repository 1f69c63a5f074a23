* SUMN 4.01 fF over SUMP
.subckt frontend VDD VSS
C0 SUMP VSS 6.5f
C1 SUMN VSS 10.51f
C2 SUMP SUMN 1f
C3 OUTP SUMP 0.5f
C4 OUTN SUMN 0.5f
C5 BP VSS 10f
C6 BN VSS 10f
.ends
