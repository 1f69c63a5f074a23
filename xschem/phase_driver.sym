v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=B dir=out}
B 5 77.5 17.5 82.5 22.5 {name=T dir=out}
T {VDD} -12 -45 0 0 0.2 0.2 {}
T {VSS} -12 33 0 0 0.2 0.2 {}
T {IN} -55 -6 0 0 0.2 0.2 {}
T {B} 55 -26 0 1 0.2 0.2 {}
T {T} 55 14 0 1 0.2 0.2 {}
T {@symname} -45 -25 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.25 0.25 {}
