v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit 1 is c1, the feedback cap in p2;} 760 -60 0 0 0.2 0.2 {}
T {units 2 to 4 are the dac segments} 760 -40 0 0 0.2 0.2 {}
T {8.5 x 8.5 um, c_u about 150 ff for kt/c;} 760 0 0 0 0.2 0.2 {}
T {one instance a unit for its own mismatch} 760 20 0 0 0.2 0.2 {}
T {top plate (c0) on the summing node,} 760 60 0 0 0.2 0.2 {}
T {bottom plate (c1, more parasitic) driven} 760 80 0 0 0.2 0.2 {}
N 0 -80 140 -80 {}
N 140 -80 300 -80 {}
N 300 -80 460 -80 {}
N 460 -80 620 -80 {}
N 140 -80 140 -30 {}
N 140 30 140 60 {}
N 300 -80 300 -30 {}
N 300 30 300 60 {}
N 460 -80 460 -30 {}
N 460 30 460 60 {}
N 620 -80 620 -30 {}
N 620 30 620 60 {}
N 0 220 140 220 {}
N 140 220 300 220 {}
N 300 220 460 220 {}
N 460 220 620 220 {}
N 140 220 140 270 {}
N 140 330 140 360 {}
N 300 220 300 270 {}
N 300 330 300 360 {}
N 460 220 460 270 {}
N 460 330 460 360 {}
N 620 220 620 270 {}
N 620 330 620 360 {}
C {iopin.sym} 0 -80 0 1 {name=p1 lab=XP}
C {iopin.sym} 0 220 0 1 {name=p2 lab=XN}
C {iopin.sym} 140 60 0 0 {name=p3 lab=BP1}
C {iopin.sym} 300 60 0 0 {name=p4 lab=BP2}
C {iopin.sym} 460 60 0 0 {name=p5 lab=BP3}
C {iopin.sym} 620 60 0 0 {name=p6 lab=BP4}
C {iopin.sym} 140 360 0 0 {name=p7 lab=BN1}
C {iopin.sym} 300 360 0 0 {name=p8 lab=BN2}
C {iopin.sym} 460 360 0 0 {name=p9 lab=BN3}
C {iopin.sym} 620 360 0 0 {name=p10 lab=BN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 0 0 0 {name=CP1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CP2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=CP3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 0 0 0 {name=CP4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 300 0 0 {name=CN1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CN2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 300 0 0 {name=CN3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 300 0 0 {name=CN4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
