v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -140 100 -40 100 40 -100 140 -100 -140 {}
L 4 -140 -40 -100 -40 {}
L 4 -140 40 -100 40 {}
L 4 140 -20 100 -20 {}
L 4 140 20 100 20 {}
L 4 -60 -180 -60 -120 {}
L 4 -20 -180 -20 -100 {}
L 4 20 -180 20 -80 {}
L 4 -60 180 -60 120 {}
L 4 -20 180 -20 100 {}
L 4 20 180 20 80 {}
L 4 60 180 60 60 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INP dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=INN dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=out}
B 5 57.5 177.5 62.5 182.5 {name=CMC dir=in}
B 5 -22.5 -182.5 -17.5 -177.5 {name=VBP dir=in}
B 5 17.5 -182.5 22.5 -177.5 {name=VBPC dir=in}
B 5 17.5 177.5 22.5 182.5 {name=VBNC dir=in}
B 5 -22.5 177.5 -17.5 182.5 {name=VBN dir=in}
B 5 -62.5 -182.5 -57.5 -177.5 {name=VDD dir=inout}
B 5 -62.5 177.5 -57.5 182.5 {name=VSS dir=inout}
T {INP} -95 -46 0 0 0.2 0.2 {layer=8}
T {INN} -95 34 0 0 0.2 0.2 {layer=8}
T {OUTP} 95 -26 0 1 0.2 0.2 {layer=8}
T {OUTN} 95 14 0 1 0.2 0.2 {layer=8}
T {VDD} -54 -176 3 0 0.18 0.18 {layer=8}
T {VBP} -14 -176 3 0 0.18 0.18 {layer=8}
T {VBPC} 26 -176 3 0 0.18 0.18 {layer=8}
T {VSS} -54 176 1 0 0.18 0.18 {layer=8}
T {VBN} -14 176 1 0 0.18 0.18 {layer=8}
T {VBNC} 26 176 1 0 0.18 0.18 {layer=8}
T {CMC} 66 176 1 0 0.18 0.18 {layer=8}
T {+} -90 -52 0 0 0.3 0.3 {layer=8}
T {-} -90 28 0 0 0.3 0.3 {layer=8}
T {@symname} -100 -230 0 0 0.3 0.3 {}
T {@name} -100 190 0 0 0.25 0.25 {}
