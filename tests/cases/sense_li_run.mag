magic
tech sky130A
timestamp 1797815071
<< checkpaint >>
rect -830 -930 3830 1030
<< locali >>
rect 200 80 3000 120
rect 0 47 3000 60
rect 0 13 13 47
rect 47 13 3000 47
rect 0 0 3000 13
<< viali >>
rect 13 13 47 47
<< metal1 >>
rect 0 47 60 60
rect 0 13 13 47
rect 47 13 60 47
rect 0 0 60 13
<< via1 >>
rect 15 15 45 45
<< metal2 >>
rect -200 90 3200 400
rect -200 -30 -30 90
rect 0 50 60 60
rect 0 10 10 50
rect 50 10 60 50
rect 0 0 60 10
rect 90 -30 3200 90
rect -200 -300 3200 -30
<< via2 >>
rect 10 45 50 50
rect 10 15 15 45
rect 15 15 45 45
rect 45 15 50 45
rect 10 10 50 15
<< metal3 >>
rect 0 50 60 60
rect 0 10 10 50
rect 50 10 60 50
rect 0 0 60 10
<< via3 >>
rect 10 10 50 50
<< metal4 >>
rect 0 50 1000 60
rect 0 10 10 50
rect 50 10 1000 50
rect 0 0 1000 10
<< labels >>
rlabel metal2 -200 -300 -150 -250 0 VSS
port 1 nsew
rlabel metal4 950 0 1000 60 0 SUMP
port 2 nsew
rlabel locali 2950 80 3000 120 0 PHI1
port 3 nsew
<< end >>
