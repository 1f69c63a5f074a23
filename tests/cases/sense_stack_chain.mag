magic
tech sky130A
timestamp 1797815071
<< checkpaint >>
rect -630 1150 730 1630
rect -630 -150 2130 1150
rect -630 -630 630 -150
<< metal1 >>
rect 0 900 100 1000
rect 200 515 1500 520
rect 200 485 1450 515
rect 1480 485 1500 515
rect 200 480 1500 485
<< via1 >>
rect 1450 485 1480 515
<< metal2 >>
rect 200 515 1500 520
rect 200 485 1450 515
rect 1480 485 1500 515
rect 200 480 1500 485
<< labels >>
rlabel metal1 0 900 50 950 0 VSS
port 1 nsew
rlabel metal2 200 480 250 520 0 SUMP
port 2 nsew
<< end >>
