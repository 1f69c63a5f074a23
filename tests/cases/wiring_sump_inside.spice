* SUMP 3.99 fF over SUMN
.subckt frontend VDD VSS
C0 SUMP VSS 10.49f
C1 SUMN VSS 6.5f
C2 SUMP SUMN 1f
C3 OUTP SUMP 0.5f
C4 OUTN SUMN 0.5f
C5 BP VSS 10f
C6 BN VSS 10f
.ends
