v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 -30 0 {}
L 4 100 0 30 0 {}
A 4 -30 0 3 0 360 {}
A 4 30 0 3 0 360 {}
L 4 -27 -2 26 -24 {}
L 4 0 60 0 -12 {dash=3}
L 4 0 80 0 60 {}
L 4 -60 -80 -60 -50 {}
L 4 60 80 60 50 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=B dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=EN dir=in}
B 5 -62.5 -82.5 -57.5 -77.5 {name=VDD dir=inout}
B 5 57.5 77.5 62.5 82.5 {name=VSS dir=inout}
T {A} -95 -18 0 0 0.2 0.2 {layer=8}
T {B} 95 -18 0 1 0.2 0.2 {layer=8}
T {EN} 6 60 0 0 0.2 0.2 {layer=8}
T {VDD} -54 -60 0 0 0.2 0.2 {layer=8}
T {VSS} 66 50 0 0 0.2 0.2 {layer=8}
T {@symname} -100 -110 0 0 0.3 0.3 {}
T {@name} -100 90 0 0 0.25 0.25 {}
