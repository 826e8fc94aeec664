v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: IBIAS mirrored into the wide-swing biases of ota_fc and VBREF of cmfb_sc} -300 -560 0 0 0.3 0.3 {}
C {iopin.sym} -280 -400 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -280 -370 0 0 {name=p2 lab=VBP}
C {opin.sym} -280 -340 0 0 {name=p3 lab=VBPC}
C {opin.sym} -280 -310 0 0 {name=p4 lab=VBNC}
C {opin.sym} -280 -280 0 0 {name=p5 lab=VBN}
C {opin.sym} -280 -250 0 0 {name=p6 lab=VBREF}
C {iopin.sym} -280 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -280 -190 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MB0 W=10 L=1 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {ibias diode, 20 uA} -20 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=MB1 W=10 L=1 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 500 -300 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 540 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 -300 0 1 {name=l8 lab=VSS}
T {mirror of MB0 into MPR} 500 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=MB2 W=10 L=1 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l9 lab=VBPC}
C {lab_pin.sym} 1020 -300 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1060 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 -300 0 1 {name=l12 lab=VSS}
T {mirror of MB0 into MPB} 1020 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -300 0 0 {name=MPR W=180 L=2 nf=6 mult=1 ad=26.1 as=34.8 pd=181.74 ps=242.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1540 -300 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1580 -270 0 1 {name=l15 lab=PR}
C {lab_pin.sym} 1580 -300 0 1 {name=l16 lab=VDD}
T {pmos reference, 6 fingers as M3} 1540 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRC W=62.5 L=0.5 nf=5 mult=1 ad=10.875 as=10.875 pd=76.74 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=PR}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VDD}
T {at the density of M5, so PR sits at the fold node} -20 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPB W=7 L=1 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 540 30 0 1 {name=l23 lab=VBPC}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=VDD}
T {vbpc diode: leaves M3 about 0.22 V (tt) to 0.25 V (slow_hot)} 500 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPA W=180 L=2 nf=6 mult=1 ad=26.1 as=34.8 pd=181.74 ps=242.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1060 30 0 1 {name=l27 lab=PA}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=VDD}
T {copy of MPR for the vbnc diode} 1020 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPAC W=62.5 L=0.5 nf=5 mult=1 ad=10.875 as=10.875 pd=76.74 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l29 lab=PA}
C {lab_pin.sym} 1540 0 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 1580 30 0 1 {name=l31 lab=VBNC}
C {lab_pin.sym} 1580 0 0 1 {name=l32 lab=VDD}
T {as MPRC} 1540 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPT W=180 L=2 nf=6 mult=1 ad=26.1 as=34.8 pd=181.74 ps=242.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=PT}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD}
T {copy of MPR for the tail reference} -20 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MPTC W=62.5 L=0.5 nf=5 mult=1 ad=10.875 as=10.875 pd=76.74 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l37 lab=PT}
C {lab_pin.sym} 500 300 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 540 330 0 1 {name=l39 lab=VBN}
C {lab_pin.sym} 540 300 0 1 {name=l40 lab=VDD}
T {as MPRC} 500 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=MPS W=180 L=2 nf=6 mult=1 ad=26.1 as=34.8 pd=181.74 ps=242.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 300 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1060 330 0 1 {name=l43 lab=PS}
C {lab_pin.sym} 1060 300 0 1 {name=l44 lab=VDD}
T {copy of MPR for the cmfb reference} 1020 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=MPSC W=62.5 L=0.5 nf=5 mult=1 ad=10.875 as=10.875 pd=76.74 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l45 lab=PS}
C {lab_pin.sym} 1540 300 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 1580 330 0 1 {name=l47 lab=VBREF}
C {lab_pin.sym} 1580 300 0 1 {name=l48 lab=VDD}
T {as MPRC} 1540 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNB W=2 L=1.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VBNC}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=VBNC}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {vbnc diode: sinks keep 0.23 to 0.27 V of vds} -20 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNTC W=48 L=1 nf=8 mult=1 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l53 lab=VBN}
C {lab_pin.sym} 500 600 0 0 {name=l54 lab=VBNC}
C {lab_pin.sym} 540 630 0 1 {name=l55 lab=NT}
C {lab_pin.sym} 540 600 0 1 {name=l56 lab=VSS}
T {half the density of M7: MNT sits at the tail vds} 500 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MNT W=40 L=2 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l57 lab=NT}
C {lab_pin.sym} 1020 600 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 1060 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l60 lab=VSS}
T {tail reference, 8 fingers as MT and M9A} 1020 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MNSC W=24 L=1 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l61 lab=VBREF}
C {lab_pin.sym} 1540 600 0 0 {name=l62 lab=VBNC}
C {lab_pin.sym} 1580 630 0 1 {name=l63 lab=NS}
C {lab_pin.sym} 1580 600 0 1 {name=l64 lab=VSS}
T {density of M7} 1540 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNS W=9 L=0.5 nf=2 mult=1 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l65 lab=NS}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=VBREF}
C {lab_pin.sym} 20 930 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l68 lab=VSS}
T {vbref: the CMC level for 20 uA in M9} -20 945 0 0 0.16 0.16 {}
