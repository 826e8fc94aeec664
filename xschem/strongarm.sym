v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -160 120 -40 120 40 -120 160 -120 -160 {}
L 4 -160 -60 -120 -60 {}
L 4 -160 -20 -120 -20 {}
L 4 -160 20 -120 20 {}
L 4 -160 60 -120 60 {}
L 4 160 -20 120 -20 {}
L 4 160 20 120 20 {}
L 4 -60 -200 -60 -130 {}
L 4 -20 -200 -20 -110 {}
L 4 20 -200 20 -90 {}
L 4 60 -200 60 -70 {}
L 4 100 -200 100 -50 {}
L 4 -100 200 -100 150 {}
L 4 -60 200 -60 130 {}
L 4 -20 200 -20 110 {}
L 4 20 200 20 90 {}
L 4 60 200 60 70 {}
L 4 100 200 100 50 {}
L 4 -20 110 0 90 {}
L 4 0 90 20 110 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=INP dir=in}
B 5 -162.5 -22.5 -157.5 -17.5 {name=INN dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=REFP dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=REFN dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=P1EB dir=in}
B 5 -62.5 197.5 -57.5 202.5 {name=TRK dir=in}
B 5 -22.5 197.5 -17.5 202.5 {name=TRKB dir=in}
B 5 17.5 197.5 22.5 202.5 {name=HLD dir=in}
B 5 57.5 197.5 62.5 202.5 {name=LATCH dir=in}
B 5 157.5 -22.5 162.5 -17.5 {name=Q dir=out}
B 5 157.5 17.5 162.5 22.5 {name=QB dir=out}
B 5 -22.5 -202.5 -17.5 -197.5 {name=OUTL dir=out}
B 5 17.5 -202.5 22.5 -197.5 {name=OUTR dir=out}
B 5 57.5 -202.5 62.5 -197.5 {name=GL dir=out}
B 5 97.5 -202.5 102.5 -197.5 {name=GR dir=out}
B 5 -62.5 -202.5 -57.5 -197.5 {name=VDD dir=inout}
B 5 97.5 197.5 102.5 202.5 {name=VSS dir=inout}
T {INP} -115 -66 0 0 0.2 0.2 {layer=8}
T {INN} -115 -26 0 0 0.2 0.2 {layer=8}
T {REFP} -115 14 0 0 0.2 0.2 {layer=8}
T {REFN} -115 54 0 0 0.2 0.2 {layer=8}
T {Q} 115 -26 0 1 0.2 0.2 {layer=8}
T {QB} 115 14 0 1 0.2 0.2 {layer=8}
T {VDD} -54 -196 3 0 0.18 0.18 {layer=8}
T {OUTL} -14 -196 3 0 0.18 0.18 {layer=8}
T {OUTR} 26 -196 3 0 0.18 0.18 {layer=8}
T {GL} 66 -196 3 0 0.18 0.18 {layer=8}
T {GR} 106 -196 3 0 0.18 0.18 {layer=8}
T {P1EB} -94 196 1 0 0.18 0.18 {layer=8}
T {TRK} -54 196 1 0 0.18 0.18 {layer=8}
T {TRKB} -14 196 1 0 0.18 0.18 {layer=8}
T {HLD} 26 196 1 0 0.18 0.18 {layer=8}
T {LATCH} 66 196 1 0 0.18 0.18 {layer=8}
T {VSS} 106 196 1 0 0.18 0.18 {layer=8}
T {@symname} -120 -230 0 0 0.3 0.3 {}
T {@name} -120 230 0 0 0.25 0.25 {}
