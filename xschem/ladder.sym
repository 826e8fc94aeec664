v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -140 80 -140 80 140 -80 140 -80 -140 {}
L 4 120 -100 80 -100 {}
L 4 120 -60 80 -60 {}
L 4 120 -20 80 -20 {}
L 4 120 20 80 20 {}
L 4 120 60 80 60 {}
L 4 120 100 80 100 {}
L 4 0 -180 0 -140 {}
L 4 -20 180 -20 140 {}
L 4 20 180 20 140 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VRP dir=inout}
B 5 -22.5 177.5 -17.5 182.5 {name=VRN dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=T3 dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=T5 dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=T7 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=T9 dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=T11 dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=T13 dir=inout}
B 5 17.5 177.5 22.5 182.5 {name=VSS dir=inout}
T {T13} 75 -106 0 1 0.2 0.2 {layer=8}
T {T11} 75 -66 0 1 0.2 0.2 {layer=8}
T {T9} 75 -26 0 1 0.2 0.2 {layer=8}
T {T7} 75 14 0 1 0.2 0.2 {layer=8}
T {T5} 75 54 0 1 0.2 0.2 {layer=8}
T {T3} 75 94 0 1 0.2 0.2 {layer=8}
T {VRP} 6 -136 1 0 0.2 0.2 {layer=8}
T {VRN} -14 136 3 1 0.2 0.2 {layer=8}
T {VSS} 26 136 3 1 0.2 0.2 {layer=8}
T {@symname} -80 -250 0 0 0.3 0.3 {}
T {@name} -80 250 0 0 0.25 0.25 {}
