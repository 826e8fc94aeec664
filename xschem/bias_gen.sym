v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -120 100 -120 100 120 -100 120 -100 -120 {}
L 4 -140 0 -100 0 {}
L 4 140 -80 100 -80 {}
L 4 140 -40 100 -40 {}
L 4 140 0 100 0 {}
L 4 140 40 100 40 {}
L 4 140 80 100 80 {}
L 4 0 -160 0 -120 {}
L 4 0 160 0 120 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=IBIAS dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=VBP dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=VBPC dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=VBNC dir=out}
B 5 137.5 37.5 142.5 42.5 {name=VBN dir=out}
B 5 137.5 77.5 142.5 82.5 {name=VBREF dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {IBIAS} -95 -6 0 0 0.2 0.2 {layer=8}
T {VBP} 95 -86 0 1 0.2 0.2 {layer=8}
T {VBPC} 95 -46 0 1 0.2 0.2 {layer=8}
T {VBNC} 95 -6 0 1 0.2 0.2 {layer=8}
T {VBN} 95 34 0 1 0.2 0.2 {layer=8}
T {VBREF} 95 74 0 1 0.2 0.2 {layer=8}
T {VDD} 6 -116 1 0 0.2 0.2 {layer=8}
T {VSS} 6 116 3 1 0.2 0.2 {layer=8}
T {@symname} -100 -230 0 0 0.3 0.3 {}
T {@name} -100 230 0 0 0.25 0.25 {}
