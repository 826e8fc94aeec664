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
L 4 -140 -60 -100 -60 {}
L 4 -140 -20 -100 -20 {}
L 4 -140 20 -100 20 {}
L 4 -140 60 -100 60 {}
L 4 140 0 100 0 {}
L 4 0 -140 0 -100 {}
L 4 -40 140 -40 100 {}
L 4 0 140 0 100 {}
L 4 40 140 40 100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=OUTP dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=OUTN dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=CMC dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=VCM dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VBREF dir=in}
B 5 -42.5 137.5 -37.5 142.5 {name=P1 dir=in}
B 5 -2.5 137.5 2.5 142.5 {name=P2 dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 37.5 137.5 42.5 142.5 {name=VSS dir=inout}
T {OUTP} -95 -66 0 0 0.2 0.2 {layer=8}
T {OUTN} -95 -26 0 0 0.2 0.2 {layer=8}
T {VCM} -95 14 0 0 0.2 0.2 {layer=8}
T {VBREF} -95 54 0 0 0.2 0.2 {layer=8}
T {CMC} 95 -6 0 1 0.2 0.2 {layer=8}
T {VDD} 6 -96 1 0 0.2 0.2 {layer=8}
T {P1} -34 96 3 1 0.2 0.2 {layer=8}
T {P2} 6 96 3 1 0.2 0.2 {layer=8}
T {VSS} 46 96 3 1 0.2 0.2 {layer=8}
T {@symname} -100 -210 0 0 0.3 0.3 {}
T {@name} -100 210 0 0 0.25 0.25 {}
