magic
tech sky130A
timestamp 1797815071
<< checkpaint >>
rect -830 -930 2830 1030
<< locali >>
rect -200 -300 2200 400
<< metal1 >>
rect 0 0 2000 60
<< metal2 >>
rect 0 0 2000 60
<< labels >>
rlabel locali -200 -300 -150 -250 0 VSS
port 1 nsew
rlabel metal1 0 0 50 60 0 SUMP
port 2 nsew
rlabel metal2 1950 0 2000 60 0 X
port 3 nsew
<< end >>
