v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -130 -200 130 -200 {}
L 4 130 -200 130 200 {}
L 4 -130 200 130 200 {}
L 4 -130 -200 -130 200 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
L 4 -150 -180 -130 -180 {}
L 4 -150 -140 -130 -140 {}
L 4 130 -20 150 -20 {}
L 4 130 20 150 20 {}
L 4 -150 -100 -130 -100 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 -150 60 -130 60 {}
L 4 -150 100 -130 100 {}
L 4 -150 140 -130 140 {}
L 4 -150 180 -130 180 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
B 5 -152.5 -182.5 -147.5 -177.5 {name=INP dir=in}
B 5 -152.5 -142.5 -147.5 -137.5 {name=INN dir=in}
B 5 147.5 -22.5 152.5 -17.5 {name=OUTP dir=out}
B 5 147.5 17.5 152.5 22.5 {name=OUTN dir=out}
B 5 -152.5 -102.5 -147.5 -97.5 {name=PHIR dir=in}
B 5 -152.5 -62.5 -147.5 -57.5 {name=PHI1 dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=PHI1E dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=PHI2 dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=PHIA dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=CM0 dir=in}
B 5 -152.5 137.5 -147.5 142.5 {name=CM1 dir=in}
B 5 -152.5 177.5 -147.5 182.5 {name=CM2 dir=in}
T {VDD} -12 -195 0 0 0.2 0.2 {}
T {VSS} -12 183 0 0 0.2 0.2 {}
T {INP} -125 -186 0 0 0.2 0.2 {}
T {INN} -125 -146 0 0 0.2 0.2 {}
T {OUTP} 125 -26 0 1 0.2 0.2 {}
T {OUTN} 125 14 0 1 0.2 0.2 {}
T {PHIR} -125 -106 0 0 0.2 0.2 {}
T {PHI1} -125 -66 0 0 0.2 0.2 {}
T {PHI1E} -125 -26 0 0 0.2 0.2 {}
T {PHI2} -125 14 0 0 0.2 0.2 {}
T {PHIA} -125 54 0 0 0.2 0.2 {}
T {CM0} -125 94 0 0 0.2 0.2 {}
T {CM1} -125 134 0 0 0.2 0.2 {}
T {CM2} -125 174 0 0 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.35 0.35 {}
T {@name} 135 -225 0 0 0.25 0.25 {}
