magic
tech sky130A
timestamp 1797815071
<< checkpaint >>
rect -830 -930 2830 1030
<< metal2 >>
rect -200 -300 2200 400
<< metal3 >>
rect 500 25 1500 75
<< metal4 >>
rect 0 0 2000 100
<< labels >>
rlabel metal2 -200 -300 -150 -250 0 VSS
port 1 nsew
rlabel metal4 0 0 50 100 0 SUMP
port 2 nsew
rlabel metal3 500 25 550 75 0 X
port 3 nsew
<< end >>
