v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 0 -40 0 {}
A 4 -40 0 3 0 360 {}
A 4 40 -40 3 0 360 {}
L 4 120 -40 43 -40 {}
A 4 40 0 3 0 360 {}
L 4 120 0 43 0 {}
A 4 40 40 3 0 360 {}
L 4 120 40 43 40 {}
L 4 -37 -2 37 -38 {}
L 4 0 80 0 -17 {dash=3}
L 4 -40 120 -40 80 {}
L 4 0 120 0 80 {}
L 4 40 120 40 80 {}
L 4 -40 80 40 80 {}
L 4 -80 -100 -80 -70 {}
L 4 80 120 80 90 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=BP dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=SELH dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=SELM dir=in}
B 5 37.5 117.5 42.5 122.5 {name=SELL dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=VH dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=VM dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=VL dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VDD dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=VSS dir=inout}
T {BP} -115 -18 0 0 0.2 0.2 {layer=8}
T {VH} 115 -58 0 1 0.2 0.2 {layer=8}
T {VM} 115 -18 0 1 0.2 0.2 {layer=8}
T {VL} 115 22 0 1 0.2 0.2 {layer=8}
T {SELH} -34 116 3 1 0.18 0.18 {layer=8}
T {SELM} 6 116 3 1 0.18 0.18 {layer=8}
T {SELL} 46 116 3 1 0.18 0.18 {layer=8}
T {VDD} -74 -80 0 0 0.2 0.2 {layer=8}
T {VSS} 86 90 0 0 0.2 0.2 {layer=8}
T {@symname} -120 -130 0 0 0.3 0.3 {}
T {@name} -120 140 0 0 0.25 0.25 {}
