magic
tech sky130A
magscale 1 2
timestamp 1797831738
<< checkpaint >>
rect -1260 -1260 5260 3260
<< metal2 >>
rect 0 1215 4000 2000
rect 0 1095 3740 1215
rect 3860 1095 4000 1215
rect 0 905 4000 1095
rect 0 785 3740 905
rect 3860 785 4000 905
rect 0 0 4000 785
<< via2 >>
rect 3740 1095 3860 1215
rect 3740 785 3860 905
<< metal3 >>
rect 3700 1215 3900 1250
rect 3700 1095 3740 1215
rect 3860 1095 3900 1215
rect 3700 1060 3900 1095
rect 3700 905 3900 940
rect 3700 785 3740 905
rect 3860 785 3900 905
rect 3700 750 3900 785
<< via3 >>
rect 3740 1095 3860 1215
rect 3740 785 3860 905
<< metal4 >>
rect 3700 1215 3900 1250
rect 3700 1200 3740 1215
rect 580 1110 3740 1200
rect 3700 1095 3740 1110
rect 3860 1095 3900 1215
rect 3700 1060 3900 1095
rect 400 950 3600 1050
rect 3700 905 3900 940
rect 3700 890 3740 905
rect 400 800 3740 890
rect 3700 785 3740 800
rect 3860 785 3900 905
rect 3700 750 3900 785
<< labels >>
rlabel metal2 0 0 100 100 0 VSS
port 1 nsew
rlabel metal4 400 950 500 1050 0 SUMP
port 2 nsew
<< end >>
