magic
tech sky130A
timestamp 1797815071
<< checkpaint >>
rect -830 -930 2830 1030
<< locali >>
rect 1135 217 1265 265
rect 1135 183 1183 217
rect 1217 183 1265 217
rect 1135 135 1265 183
<< viali >>
rect 1183 183 1217 217
<< metal1 >>
rect -200 254 2200 400
rect -200 146 1146 254
rect 1160 217 1240 240
rect 1160 183 1183 217
rect 1217 183 1240 217
rect 1160 160 1240 183
rect 1254 146 2200 254
rect -200 -300 2200 146
<< via1 >>
rect 1185 185 1215 215
<< metal2 >>
rect 1160 220 1240 240
rect 1160 180 1180 220
rect 1220 180 1240 220
rect 1160 160 1240 180
rect 400 80 1250 145
<< via2 >>
rect 1180 215 1220 220
rect 1180 185 1185 215
rect 1185 185 1215 215
rect 1215 185 1220 215
rect 1180 180 1220 185
<< metal3 >>
rect 1135 220 1265 265
rect 1135 180 1180 220
rect 1220 180 1265 220
rect 1135 135 1265 180
<< via3 >>
rect 1180 180 1220 220
<< metal4 >>
rect 1135 240 1265 265
rect 0 220 1265 240
rect 0 180 1180 220
rect 1220 180 1265 220
rect 0 160 1265 180
rect 1135 135 1265 160
<< labels >>
rlabel metal1 -200 -300 -150 -250 0 VSS
port 1 nsew
rlabel metal4 0 160 50 240 0 SUMP
port 2 nsew
rlabel metal2 400 80 450 145 0 X
port 3 nsew
<< end >>
