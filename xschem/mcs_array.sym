v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -180 100 -180 100 180 -100 180 -100 -180 {}
L 4 -140 -20 -100 -20 {}
L 4 -140 20 -100 20 {}
L 4 140 -140 100 -140 {}
L 4 140 -100 100 -100 {}
L 4 140 -60 100 -60 {}
L 4 140 -20 100 -20 {}
L 4 140 20 100 20 {}
L 4 140 60 100 60 {}
L 4 140 100 100 100 {}
L 4 140 140 100 140 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=XP dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=XN dir=inout}
B 5 137.5 -142.5 142.5 -137.5 {name=BP1 dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=BP2 dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=BP3 dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=BP4 dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=BN1 dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=BN2 dir=inout}
B 5 137.5 97.5 142.5 102.5 {name=BN3 dir=inout}
B 5 137.5 137.5 142.5 142.5 {name=BN4 dir=inout}
T {XP} -95 -26 0 0 0.2 0.2 {layer=8}
T {XN} -95 14 0 0 0.2 0.2 {layer=8}
T {BP1} 95 -146 0 1 0.2 0.2 {layer=8}
T {BP2} 95 -106 0 1 0.2 0.2 {layer=8}
T {BP3} 95 -66 0 1 0.2 0.2 {layer=8}
T {BP4} 95 -26 0 1 0.2 0.2 {layer=8}
T {BN1} 95 14 0 1 0.2 0.2 {layer=8}
T {BN2} 95 54 0 1 0.2 0.2 {layer=8}
T {BN3} 95 94 0 1 0.2 0.2 {layer=8}
T {BN4} 95 134 0 1 0.2 0.2 {layer=8}
T {@symname} -100 -210 0 0 0.3 0.3 {}
T {@name} -100 230 0 0 0.25 0.25 {}
