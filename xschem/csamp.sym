v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -130 -160 130 -160 {}
L 4 130 -160 130 160 {}
L 4 -130 160 130 160 {}
L 4 -130 -160 -130 160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -150 -120 -130 -120 {}
L 4 -150 -80 -130 -80 {}
L 4 130 -20 150 -20 {}
L 4 130 20 150 20 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
L 4 -150 80 -130 80 {}
L 4 -150 120 -130 120 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 -152.5 -122.5 -147.5 -117.5 {name=INP dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=INN dir=in}
B 5 147.5 -22.5 152.5 -17.5 {name=OUTP dir=out}
B 5 147.5 17.5 152.5 22.5 {name=OUTN dir=out}
B 5 -152.5 -42.5 -147.5 -37.5 {name=RSTB dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=EN dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=CM0 dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=CM1 dir=in}
B 5 -152.5 117.5 -147.5 122.5 {name=CM2 dir=in}
T {VDD} -12 -155 0 0 0.2 0.2 {}
T {VSS} -12 143 0 0 0.2 0.2 {}
T {INP} -125 -126 0 0 0.2 0.2 {}
T {INN} -125 -86 0 0 0.2 0.2 {}
T {OUTP} 125 -26 0 1 0.2 0.2 {}
T {OUTN} 125 14 0 1 0.2 0.2 {}
T {RSTB} -125 -46 0 0 0.2 0.2 {}
T {EN} -125 -6 0 0 0.2 0.2 {}
T {CM0} -125 34 0 0 0.2 0.2 {}
T {CM1} -125 74 0 0 0.2 0.2 {}
T {CM2} -125 114 0 0 0.2 0.2 {}
T {@symname} -35 -50 0 0 0.35 0.35 {}
T {@name} 135 -185 0 0 0.25 0.25 {}
