v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_fc: nmos-input folded cascode, fold sources 1.2 x the tail} -300 -560 0 0 0.3 0.3 {}
C {ipin.sym} -280 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -280 -370 0 0 {name=p2 lab=INN}
C {opin.sym} -280 -340 0 0 {name=p3 lab=OUTP}
C {opin.sym} -280 -310 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -280 -280 0 0 {name=p5 lab=CMC}
C {ipin.sym} -280 -250 0 0 {name=p6 lab=VBP}
C {ipin.sym} -280 -220 0 0 {name=p7 lab=VBPC}
C {ipin.sym} -280 -190 0 0 {name=p8 lab=VBNC}
C {ipin.sym} -280 -160 0 0 {name=p9 lab=VBN}
C {iopin.sym} -280 -130 0 0 {name=p10 lab=VDD}
C {iopin.sym} -280 -100 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=80 L=0.5 nf=10 mult=1 ad=11.6 as=13.92 pd=82.9 ps=99.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {input pair, 125 uA: gm 2.3 mS for 50 MHz loop UGF at slow_hot} -20 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -300 0 0 {name=M2 W=80 L=0.5 nf=10 mult=1 ad=11.6 as=13.92 pd=82.9 ps=99.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 500 -300 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 540 -270 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 540 -300 0 1 {name=l8 lab=VSS}
T {twin of M1} 500 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -300 0 0 {name=M1C W=18 L=0.25 nf=2 mult=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l9 lab=FP}
C {lab_pin.sym} 1020 -300 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 1060 -270 0 1 {name=l11 lab=DP}
C {lab_pin.sym} 1060 -300 0 1 {name=l12 lab=VSS}
T {gate on vdd: takes gds(M1) off the fold node} 1020 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -300 0 0 {name=M2C W=18 L=0.25 nf=2 mult=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l13 lab=FN}
C {lab_pin.sym} 1540 -300 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1580 -270 0 1 {name=l15 lab=DN}
C {lab_pin.sym} 1580 -300 0 1 {name=l16 lab=VSS}
T {twin of M1C} 1540 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT W=500 L=2 nf=100 mult=1 ad=72.5 as=73.95 pd=529.0 ps=539.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
T {tail 250 uA, 12.5 x MNT} -20 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 W=900 L=2 nf=30 mult=3 ad=130.5 as=139.2 pd=908.7 ps=969.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 540 30 0 1 {name=l23 lab=FP}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=VDD}
T {fold source 300 uA = 1.2 x tail, 15 x MPR; L 2 for r_o at 0.25 V} 500 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M4 W=900 L=2 nf=30 mult=3 ad=130.5 as=139.2 pd=908.7 ps=969.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1060 30 0 1 {name=l27 lab=FN}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=VDD}
T {twin of M3} 1020 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M5 W=550 L=0.5 nf=44 mult=1 ad=79.75 as=83.375 pd=562.76 ps=588.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l29 lab=FP}
C {lab_pin.sym} 1540 0 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 1580 30 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 1580 0 0 1 {name=l32 lab=VDD}
T {pmos cascode 175 uA, vdsat 0.1 V for the swing top, density of MPRC} 1540 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M6 W=550 L=0.5 nf=44 mult=1 ad=79.75 as=83.375 pd=562.76 ps=588.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=FN}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD}
T {twin of M5} -20 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M7 W=210 L=1 nf=35 mult=1 ad=31.32 as=31.32 pd=226.44 ps=226.44 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 500 300 0 0 {name=l38 lab=VBNC}
C {lab_pin.sym} 540 330 0 1 {name=l39 lab=SN}
C {lab_pin.sym} 540 300 0 1 {name=l40 lab=VSS}
T {nmos cascode 175 uA, density of MNSC} 500 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=M8 W=210 L=1 nf=35 mult=1 ad=31.32 as=31.32 pd=226.44 ps=226.44 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 1020 300 0 0 {name=l42 lab=VBNC}
C {lab_pin.sym} 1060 330 0 1 {name=l43 lab=SP}
C {lab_pin.sym} 1060 300 0 1 {name=l44 lab=VSS}
T {twin of M7} 1020 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=M9 W=9 L=0.5 nf=2 mult=1 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l45 lab=SN}
C {lab_pin.sym} 1540 300 0 0 {name=l46 lab=CMC}
C {lab_pin.sym} 1580 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 300 0 1 {name=l48 lab=VSS}
T {cmfb part of the sink, 20 uA as MNS; L 0.5 keeps CMC light for a fast CM loop} 1540 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M10 W=9 L=0.5 nf=2 mult=1 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=SP}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=CMC}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {twin of M9} -20 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M9A W=310 L=2 nf=62 mult=1 ad=44.95 as=46.4 pd=327.98 ps=338.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l53 lab=SN}
C {lab_pin.sym} 500 600 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 540 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l56 lab=VSS}
T {fixed part of the sink, 155 uA off the tail bias} 500 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=M10A W=310 L=2 nf=62 mult=1 ad=44.95 as=46.4 pd=327.98 ps=338.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l57 lab=SP}
C {lab_pin.sym} 1020 600 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 1060 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l60 lab=VSS}
T {twin of M9A} 1020 645 0 0 0.16 0.16 {}
