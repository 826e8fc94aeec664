v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate: transmission gate, A to B while EN is high. Bottom-plate sampling (P1) and C1 to VOUT (P2).} -260 -260 0 0 0.3 0.3 {}
T {Budget: R_on <= 1 kOhm over 0.5..1.3 V at slow_cold (ss, 1.71 V, -40 C).} -260 -230 0 0 0.25 0.25 {}
T {Plain 01v8 devices leave a dead band at mid-rail at slow_cold (about 50 kOhm at 0.9 V), so both are LVT.} -260 -205 0 0 0.25 0.25 {}
C {iopin.sym} -240 -140 0 0 {name=p1 lab=A}
C {iopin.sym} -240 -110 0 0 {name=p2 lab=B}
C {ipin.sym} -240 -80 0 0 {name=p3 lab=EN}
C {iopin.sym} -240 -50 0 0 {name=p4 lab=VDD}
C {iopin.sym} -240 -20 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W=10 L=0.15 LVT: with the PMOS, 0.71 kOhm worst at 0.9 V, slow_cold; min L for speed} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP W=20 L=0.35 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
T {W=20 L=0.35 LVT (its least L): carries the upper half of the range, 0.32 kOhm at 1.3 V; 2x NMOS width for the hole mobility} 240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=MPI W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 540 -60 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 580 -30 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 580 -60 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=MNI W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 540 60 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 580 90 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 580 60 0 0 {name=l16 lab=VSS}
T {Local inverter for the PMOS gate: one control line per switch; 2/1 um drives the 20x0.35 um gate (about 60 fF) in about 0.1 ns, so the two halves turn off together} 620 -20 0 0 0.2 0.2 {}
