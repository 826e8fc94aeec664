v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -100 100 -100 100 100 -100 100 -100 -100 {}
L 4 -140 0 -100 0 {}
L 4 140 -60 100 -60 {}
L 4 140 -20 100 -20 {}
L 4 140 20 100 20 {}
L 4 140 60 100 60 {}
L 4 0 -140 0 -100 {}
L 4 0 140 0 100 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=P1E dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=P1EB dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=TRK dir=out}
B 5 137.5 17.5 142.5 22.5 {name=TRKB dir=out}
B 5 137.5 57.5 142.5 62.5 {name=HLD dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {P1E} -95 -6 0 0 0.2 0.2 {layer=8}
T {P1EB} 95 -66 0 1 0.2 0.2 {layer=8}
T {TRK} 95 -26 0 1 0.2 0.2 {layer=8}
T {TRKB} 95 14 0 1 0.2 0.2 {layer=8}
T {HLD} 95 54 0 1 0.2 0.2 {layer=8}
T {VDD} 6 -96 1 0 0.2 0.2 {layer=8}
T {VSS} 6 96 3 1 0.2 0.2 {layer=8}
T {@symname} -100 -210 0 0 0.3 0.3 {}
T {@name} -100 210 0 0 0.25 0.25 {}
