* a capacitor line without its value
.subckt frontend VDD VSS
C0 SUMP VSS 10f
C1 SUMN VSS 10f
C2 OUTP SUMP
C3 OUTN SUMN 0.5f
C4 BP VSS 10f
C5 BN VSS 10f
.ends
