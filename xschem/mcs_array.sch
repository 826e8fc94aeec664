v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mcs_array: four differential pairs of equal cap_mim_m3_1 units. Top plates (c0, capm) on the summing nodes XP/XN; bottom plates (c1, M3, the more parasitic side) on the driven side.} -260 -300 0 0 0.3 0.3 {}
T {Unit 1 of each side is C1 (feedback in P2); units 2..4 are the three-level DAC segments. Each unit is its own instance (no m): each draws its own mismatch.} -260 -270 0 0 0.25 0.25 {}
T {C_u: 8.5 x 8.5 um at about 2 fF/um2 = 145 fF + fringe; sigma(dC/C) = 0.47 %um / 8.65 um = 0.054 %, so sigma(V_drop) = 0.44 mV; kT/C 117 uV rms differential.} -260 -245 0 0 0.25 0.25 {}
C {iopin.sym} -240 -180 0 0 {name=p1 lab=XP}
C {iopin.sym} -240 -150 0 0 {name=p2 lab=XN}
C {iopin.sym} -240 -120 0 0 {name=p3 lab=BP1}
C {iopin.sym} -240 -90 0 0 {name=p4 lab=BP2}
C {iopin.sym} -240 -60 0 0 {name=p5 lab=BP3}
C {iopin.sym} -240 -30 0 0 {name=p6 lab=BP4}
C {iopin.sym} -240 0 0 0 {name=p7 lab=BN1}
C {iopin.sym} -240 30 0 0 {name=p8 lab=BN2}
C {iopin.sym} -240 60 0 0 {name=p9 lab=BN3}
C {iopin.sym} -240 90 0 0 {name=p10 lab=BN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=XP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CP2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=XP}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=BP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CP3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=XP}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=BP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CP4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=XP}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=BP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=CN1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l9 lab=XN}
C {lab_pin.sym} 0 180 0 0 {name=l10 lab=BN1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 150 0 0 {name=CN2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l11 lab=XN}
C {lab_pin.sym} 100 180 0 0 {name=l12 lab=BN2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 150 0 0 {name=CN3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 120 0 0 {name=l13 lab=XN}
C {lab_pin.sym} 200 180 0 0 {name=l14 lab=BN3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=CN4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l15 lab=XN}
C {lab_pin.sym} 300 180 0 0 {name=l16 lab=BN4}
T {8.5 x 8.5 um each: the unit of the budget (C_u about 150 fF); dummies and common centroid are the layout's} 0 220 0 0 0.2 0.2 {}
