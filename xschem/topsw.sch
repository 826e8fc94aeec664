v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {topsw: top plate (summing node X) to VCM while EN (P1E) is high. Its opening at edge 6 is the sampling instant.} -260 -260 0 0 0.3 0.3 {}
T {Budget: R_on <= 2 kOhm at slow_cold with the body at VSS. A plain NMOS at 0.9 V has about 0.8 V of V_th there, so: LVT transmission gate.} -260 -230 0 0 0.25 0.25 {}
T {X stays at VCM in both phases, so its charge injection is one constant offset, alike on both sides, and cancels differentially.} -260 -205 0 0 0.25 0.25 {}
C {iopin.sym} -240 -140 0 0 {name=p1 lab=X}
C {iopin.sym} -240 -110 0 0 {name=p2 lab=VCM}
C {ipin.sym} -240 -80 0 0 {name=p3 lab=EN}
C {iopin.sym} -240 -50 0 0 {name=p4 lab=VDD}
C {iopin.sym} -240 -20 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VCM}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W=6 L=0.15 LVT: with MP, about 1.2 kOhm at 0.9 V, slow_cold (tau 0.8 ns on 0.68 pF); no wider, each um adds summing-node C and lowers beta} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP W=12 L=0.35 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VCM}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
T {W=12 L=0.35 LVT: 2x NMOS width for hole mobility; its opposite gate edge takes back part of the NMOS charge} 240 50 0 0 0.2 0.2 {}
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
T {Local inverter 2/1 um: PMOS gate follows EN within about 0.1 ns} 620 -20 0 0 0.2 0.2 {}
