magic
tech sky130A
timestamp 1797815071
<< checkpaint >>
rect -630 1850 2850 2850
rect -830 430 3050 1850
rect -830 -630 2850 430
rect -830 -930 2830 -630
<< metal2 >>
rect -200 -300 2200 400
<< metal4 >>
rect 0 0 2220 2220
<< metal5 >>
rect -200 1060 2420 1220
<< labels >>
rlabel metal2 -200 -300 -150 -250 0 VSS
port 1 nsew
rlabel metal4 0 0 50 50 0 X
port 2 nsew
rlabel metal5 -200 1060 -150 1220 0 SUMP
port 3 nsew
<< end >>
