v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_fc: fully differential folded-cascode OTA, NMOS (lvt) input, PMOS fold sources and cascodes, NMOS cascoded sinks.} -300 -520 0 0 0.3 0.3 {}
T {The sinks M9/M10 are the CMFB control: their gate is CMC (cmfb_sc). Bias voltages come from bias_gen (wide-swing: M3 and M9 keep about 0.22 V of Vds at tt). OUTP rises with INP: the summing node XP goes to INN.} -300 -490 0 0 0.22 0.22 {}
T {Currents at tt: tail 240 uA, fold sources 160 uA each, cascode branches 40 uA: 320 uA from VDD (0.58 mW).} -300 -465 0 0 0.22 0.22 {}
T {Sized on the ota_stab bench at tt: A_DC 75.5 dB (gm1 2.1 mS), loop UGF 66 MHz, PM 70 deg, CM PM 91 deg; at slow_hot the loop UGF is 57 MHz.} -300 -440 0 0 0.22 0.22 {}
C {ipin.sym} -280 -380 0 0 {name=p1 lab=INP}
C {ipin.sym} -280 -350 0 0 {name=p2 lab=INN}
C {opin.sym} -280 -320 0 0 {name=p3 lab=OUTP}
C {opin.sym} -280 -290 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -280 -260 0 0 {name=p5 lab=CMC}
C {ipin.sym} -280 -230 0 0 {name=p6 lab=VBP}
C {ipin.sym} -280 -200 0 0 {name=p7 lab=VBPC}
C {ipin.sym} -280 -170 0 0 {name=p8 lab=VBNC}
C {ipin.sym} -280 -140 0 0 {name=p9 lab=VBN}
C {iopin.sym} -280 -110 0 0 {name=p10 lab=VDD}
C {iopin.sym} -280 -80 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=54 L=0.5 nf=6 mult=1 ad=7.83 as=10.44 pd=55.74 ps=74.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=FP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {M1: W=54 L=0.5 nf=6. input pair, 120 uA: gm/Id about 17 gives gm 2 mS, for a loop UGF of 50 MHz at slow_hot into about 0.9 pF; lvt leaves about 0.28 V to the tail at VCM 0.9; L 0.5 keeps C_gg near 120 fF so beta stays about 0.2} -20 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -300 0 0 {name=M2 W=54 L=0.5 nf=6 mult=1 ad=7.83 as=10.44 pd=55.74 ps=74.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l5 lab=FN}
C {lab_pin.sym} 500 -300 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 540 -270 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 540 -300 0 1 {name=l8 lab=VSS}
T {M2: W=54 L=0.5 nf=6. input pair twin of M1, own instance so the pair mismatches} 500 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=MT W=120 L=1 nf=24 mult=1 ad=17.4 as=18.85 pd=127.0 ps=137.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 1020 -300 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 1060 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 -300 0 1 {name=l12 lab=VSS}
T {MT: W=120 L=1 nf=24. tail 240 uA = 12 x the 20 uA reference (24 fingers of 5 um, as MNT); Vdsat about 0.12 V inside the 0.285 V left under the pair} 1020 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -300 0 0 {name=M3 W=480 L=2 nf=24 mult=1 ad=69.6 as=75.4 pd=487.0 ps=527.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1540 -300 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1580 -270 0 1 {name=l15 lab=FP}
C {lab_pin.sym} 1580 -300 0 1 {name=l16 lab=VDD}
T {M3: W=480 L=2 nf=24. fold source 160 uA = 8 x reference (24 fingers of 20 um, as MPR); L 2 for r_o: it and M1 set the fold-node resistance that limits A_DC; Vds about 0.22 V from VBPC (tt)} 1540 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M4 W=480 L=2 nf=24 mult=1 ad=69.6 as=75.4 pd=487.0 ps=527.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=FN}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VDD}
T {M4: W=480 L=2 nf=24. fold source twin of M3} -20 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M5 W=60 L=0.75 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l21 lab=FP}
C {lab_pin.sym} 500 0 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 540 30 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=VDD}
T {M5: W=60 L=0.75 nf=4. PMOS cascode, 40 uA; L 0.75: gm r_o about 175 at Vds 0.68 V; fold pole gm5/C_fold about 0.54 mS / 0.4 pF, near 200 MHz, 3x the loop UGF; W 60 for a low Vdsat (0.13 V), for the upper swing at 1.71 V} 500 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M6 W=60 L=0.75 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l25 lab=FN}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 1060 30 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=VDD}
T {M6: W=60 L=0.75 nf=4. PMOS cascode twin of M5} 1020 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M7 W=16 L=0.5 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 1540 0 0 0 {name=l30 lab=VBNC}
C {lab_pin.sym} 1580 30 0 1 {name=l31 lab=SN}
C {lab_pin.sym} 1580 0 0 1 {name=l32 lab=VSS}
T {M7: W=16 L=0.5 nf=2. NMOS cascode, 40 uA (2.5 uA/um as MNTC, MNSC); gm r_o about 110} 1540 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M8 W=16 L=0.5 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=VBNC}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=SP}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VSS}
T {M8: W=16 L=0.5 nf=2. NMOS cascode twin of M7} -20 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M9 W=18 L=1 nf=4 mult=1 ad=2.61 as=3.915 pd=19.16 ps=28.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l37 lab=SN}
C {lab_pin.sym} 500 300 0 0 {name=l38 lab=CMC}
C {lab_pin.sym} 540 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 540 300 0 1 {name=l40 lab=VSS}
T {M9: W=18 L=1 nf=4. CMFB-controlled sink, 40 uA = 2 x MNS (4 fingers of 4.5 um); L 1 for r_o with gate C about 100 fF so the CMFB divider stays near 0.3} 500 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=M10 W=18 L=1 nf=4 mult=1 ad=2.61 as=3.915 pd=19.16 ps=28.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l41 lab=SP}
C {lab_pin.sym} 1020 300 0 0 {name=l42 lab=CMC}
C {lab_pin.sym} 1060 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1060 300 0 1 {name=l44 lab=VSS}
T {M10: W=18 L=1 nf=4. CMFB-controlled sink twin of M9} 1020 345 0 0 0.16 0.16 {}
