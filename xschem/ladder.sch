v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 980 ohm,} 120 -120 0 0 0.2 0.2 {}
T {15.7 kohm in all;} 120 -100 0 0 0.2 0.2 {}
T {w 2.85 um for matching} 120 -80 0 0 0.2 0.2 {}
T {no tap caps: the taps only} 300 -1020 0 0 0.2 0.2 {}
T {charge the reference caps} 300 -1000 0 0 0.2 0.2 {}
T {of the comparators while} 300 -980 0 0 0.2 0.2 {}
T {they track} 300 -960 0 0 0.2 0.2 {}
N 0 -170 0 -130 {}
N 0 -270 0 -230 {}
N 0 -370 0 -340 {}
N 0 -340 0 -330 {}
N 0 -470 0 -430 {}
N 0 -570 0 -540 {}
N 0 -540 0 -530 {}
N 0 -670 0 -630 {}
N 0 -770 0 -740 {}
N 0 -740 0 -730 {}
N 0 -870 0 -830 {}
N 0 -970 0 -940 {}
N 0 -940 0 -930 {}
N 0 -1070 0 -1030 {}
N 0 -1170 0 -1140 {}
N 0 -1140 0 -1130 {}
N 0 -1270 0 -1230 {}
N 0 -1370 0 -1340 {}
N 0 -1340 0 -1330 {}
N 0 -1470 0 -1430 {}
N 0 -1570 0 -1530 {}
N -60 -100 -20 -100 {}
N -60 -200 -20 -200 {}
N -60 -300 -20 -300 {}
N -60 -400 -20 -400 {}
N -60 -500 -20 -500 {}
N -60 -600 -20 -600 {}
N -60 -700 -20 -700 {}
N -60 -800 -20 -800 {}
N -60 -900 -20 -900 {}
N -60 -1000 -20 -1000 {}
N -60 -1100 -20 -1100 {}
N -60 -1200 -20 -1200 {}
N -60 -1300 -20 -1300 {}
N -60 -1400 -20 -1400 {}
N -60 -1500 -20 -1500 {}
N -60 -1600 -20 -1600 {}
N -60 -1600 -60 -1500 {}
N -60 -1500 -60 -1400 {}
N -60 -1400 -60 -1300 {}
N -60 -1300 -60 -1200 {}
N -60 -1200 -60 -1100 {}
N -60 -1100 -60 -1000 {}
N -60 -1000 -60 -900 {}
N -60 -900 -60 -800 {}
N -60 -800 -60 -700 {}
N -60 -700 -60 -600 {}
N -60 -600 -60 -500 {}
N -60 -500 -60 -400 {}
N -60 -400 -60 -300 {}
N -60 -300 -60 -200 {}
N -60 -200 -60 -100 {}
N -60 -100 -60 0 {}
N -120 0 -60 0 {}
N 0 -70 0 0 {}
N 0 0 60 0 {}
N 0 -1700 0 -1630 {}
N 0 -1700 60 -1700 {}
N 0 -340 200 -340 {}
N 0 -540 200 -540 {}
N 0 -740 200 -740 {}
N 0 -940 200 -940 {}
N 0 -1140 200 -1140 {}
N 0 -1340 200 -1340 {}
C {iopin.sym} 60 -1700 0 0 {name=p1 lab=VRP}
C {iopin.sym} 60 0 0 0 {name=p2 lab=VRN}
C {iopin.sym} 200 -340 0 0 {name=p3 lab=T3}
C {iopin.sym} 200 -540 0 0 {name=p4 lab=T5}
C {iopin.sym} 200 -740 0 0 {name=p5 lab=T7}
C {iopin.sym} 200 -940 0 0 {name=p6 lab=T9}
C {iopin.sym} 200 -1140 0 0 {name=p7 lab=T11}
C {iopin.sym} 200 -1340 0 0 {name=p8 lab=T13}
C {iopin.sym} -120 0 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -100 0 0 {name=R1 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -200 0 0 {name=R2 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -300 0 0 {name=R3 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -400 0 0 {name=R4 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -500 0 0 {name=R5 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -600 0 0 {name=R6 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -700 0 0 {name=R7 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -800 0 0 {name=R8 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -900 0 0 {name=R9 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -1000 0 0 {name=R10 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -1100 0 0 {name=R11 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -1200 0 0 {name=R12 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -1300 0 0 {name=R13 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -1400 0 0 {name=R14 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -1500 0 0 {name=R15 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -1600 0 0 {name=R16 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
