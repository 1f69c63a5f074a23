magic
tech sky130A
timestamp 1797815071
<< checkpaint >>
rect -430 958 1630 1058
rect -630 -630 1630 958
rect -430 -730 1630 -630
<< metal2 >>
rect 200 -100 1000 428
<< metal3 >>
rect 0 0 328 328
<< mimcap >>
rect 14 278 314 314
rect 14 50 50 278
rect 278 50 314 278
rect 14 14 314 50
<< mimcapcontact >>
rect 50 50 278 278
<< metal4 >>
rect 24 278 304 304
rect 24 50 50 278
rect 278 189 304 278
rect 278 139 900 189
rect 278 50 304 139
rect 24 24 304 50
<< labels >>
rlabel metal2 950 -100 1000 -50 0 VSS
port 1 nsew
rlabel metal3 0 0 10 10 0 X
port 2 nsew
rlabel metal4 850 139 900 189 0 SUMP
port 3 nsew
<< end >>
