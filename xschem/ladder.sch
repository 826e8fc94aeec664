v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p0 lab=VRP}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VRN}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=T3}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=T5}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=T7}
C {iopin.sym} -300 0 0 0 {name=p5 lab=T9}
C {iopin.sym} -300 40 0 0 {name=p6 lab=T11}
C {iopin.sym} -300 80 0 0 {name=p7 lab=T13}
C {iopin.sym} -300 120 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 1200 0 0 {name=R1 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l1 lab=N1}
C {lab_pin.sym} 0 1230 0 1 {name=l2 lab=VRN}
C {lab_pin.sym} -20 1200 0 1 {name=l3 lab=VSS}
T {about 980 ohm, 15.7 kOhm in all} 40 1180 0 0 0.2 0.2 {}
T {W = 2.85 um for matching} 40 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 1200 0 0 {name=R2 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 1 {name=l4 lab=N2}
C {lab_pin.sym} 200 1230 0 1 {name=l5 lab=N1}
C {lab_pin.sym} 180 1200 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 1200 0 0 {name=R3 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 1 {name=l7 lab=T3}
C {lab_pin.sym} 400 1230 0 1 {name=l8 lab=N2}
C {lab_pin.sym} 380 1200 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 1200 0 0 {name=R4 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 1 {name=l10 lab=N4}
C {lab_pin.sym} 600 1230 0 1 {name=l11 lab=T3}
C {lab_pin.sym} 580 1200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 900 0 0 {name=R5 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 1 {name=l13 lab=T5}
C {lab_pin.sym} 0 930 0 1 {name=l14 lab=N4}
C {lab_pin.sym} -20 900 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 900 0 0 {name=R6 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 200 870 0 1 {name=l16 lab=N6}
C {lab_pin.sym} 200 930 0 1 {name=l17 lab=T5}
C {lab_pin.sym} 180 900 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 900 0 0 {name=R7 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 1 {name=l19 lab=T7}
C {lab_pin.sym} 400 930 0 1 {name=l20 lab=N6}
C {lab_pin.sym} 380 900 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 900 0 0 {name=R8 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 0 1 {name=l22 lab=N8}
C {lab_pin.sym} 600 930 0 1 {name=l23 lab=T7}
C {lab_pin.sym} 580 900 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 600 0 0 {name=R9 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l25 lab=T9}
C {lab_pin.sym} 0 630 0 1 {name=l26 lab=N8}
C {lab_pin.sym} -20 600 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 600 0 0 {name=R10 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 1 {name=l28 lab=N10}
C {lab_pin.sym} 200 630 0 1 {name=l29 lab=T9}
C {lab_pin.sym} 180 600 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 600 0 0 {name=R11 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l31 lab=T11}
C {lab_pin.sym} 400 630 0 1 {name=l32 lab=N10}
C {lab_pin.sym} 380 600 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 600 0 0 {name=R12 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 1 {name=l34 lab=N12}
C {lab_pin.sym} 600 630 0 1 {name=l35 lab=T11}
C {lab_pin.sym} 580 600 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 300 0 0 {name=R13 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l37 lab=T13}
C {lab_pin.sym} 0 330 0 1 {name=l38 lab=N12}
C {lab_pin.sym} -20 300 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 300 0 0 {name=R14 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l40 lab=N14}
C {lab_pin.sym} 200 330 0 1 {name=l41 lab=T13}
C {lab_pin.sym} 180 300 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 300 0 0 {name=R15 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l43 lab=N15}
C {lab_pin.sym} 400 330 0 1 {name=l44 lab=N14}
C {lab_pin.sym} 380 300 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 300 0 0 {name=R16 L=7.5 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 1 {name=l46 lab=VRP}
C {lab_pin.sym} 600 330 0 1 {name=l47 lab=N15}
C {lab_pin.sym} 580 300 0 1 {name=l48 lab=VSS}
T {no tap caps: the taps only charge the comparators' reference caps while they track} -300 200 0 0 0.2 0.2 {}
