v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_fc: fully differential folded-cascode OTA, NMOS (lvt) input pair with its own cascodes, PMOS fold sources and cascodes, NMOS cascoded sinks.} -300 -560 0 0 0.3 0.3 {}
T {The sinks M9/M10 are the CMFB control: their gate is CMC (cmfb_sc). Bias voltages come from bias_gen, set for the top of the swing: at VDD 1.71 V and an output of VCM + 0.45 V, M3 and M5 (M4 and M6 on the other side) share 0.36 V. OUTP rises with INP: the summing node XP goes to INN.} -300 -530 0 0 0.22 0.22 {}
T {M1C/M2C (gate on VDD) take the input devices' r_o off the fold node, so the fold node resistance is r_o(M3) alone; this buys the gain lost to M3 and M6 working near the edge of saturation.} -300 -505 0 0 0.22 0.22 {}
T {Currents at tt: tail about 243 uA, fold sources 160 uA each, cascode branches 38 uA: 321 uA from VDD (0.58 mW).} -300 -480 0 0 0.22 0.22 {}
T {Sized on the ota_stab bench: A_DC 75.9 dB at tt (gm1 2.1 mS), 74.8 dB or more at every corner; gain with the outputs at VCM +- 0.38 V 71.7 dB at slow_hot (74.1 at tt), at +- 0.45 V 66.8 dB at slow_hot (71.1 dB or more elsewhere); loop UGF 71 MHz at tt, 60 MHz at slow_hot; PM 70 to 73 deg; CM PM 84 deg or more.} -300 -455 0 0 0.22 0.22 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=54 L=0.5 nf=6 mult=1 ad=7.83 as=10.44 pd=55.74 ps=74.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {M1: W=54 L=0.5 nf=6. input pair, about 121 uA at tt (ota_stab id_in_ua 121.5): gm/Id about 17 gives gm 2.1 mS (1.86 at slow_hot), for a loop UGF of 60 MHz at slow_hot into about 0.9 pF; lvt leaves about 0.28 V to the tail at VCM 0.9; L 0.5 keeps C_gg near 120 fF so beta stays about 0.25} -20 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -300 0 0 {name=M2 W=54 L=0.5 nf=6 mult=1 ad=7.83 as=10.44 pd=55.74 ps=74.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 500 -300 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 540 -270 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 540 -300 0 1 {name=l8 lab=VSS}
T {M2: W=54 L=0.5 nf=6. input pair twin of M1, own instance so the pair mismatches} 500 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -300 0 0 {name=M1C W=18 L=0.25 nf=2 mult=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l9 lab=FP}
C {lab_pin.sym} 1020 -300 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 1060 -270 0 1 {name=l11 lab=DP}
C {lab_pin.sym} 1060 -300 0 1 {name=l12 lab=VSS}
T {M1C: W=18 L=0.25 nf=2. input cascode, gate on VDD: its source sits near 1.0 V (0.87 V at slow_cold), M1 keeps 0.58 V or more of Vds; removes gds(M1), about 25 uS, from the fold node; short and narrow, so it adds little C to FP (its own pole is above 2 GHz)} 1020 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -300 0 0 {name=M2C W=18 L=0.25 nf=2 mult=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l13 lab=FN}
C {lab_pin.sym} 1540 -300 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 1580 -270 0 1 {name=l15 lab=DN}
C {lab_pin.sym} 1580 -300 0 1 {name=l16 lab=VSS}
T {M2C: W=18 L=0.25 nf=2. input cascode twin of M1C} 1540 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT W=120 L=1 nf=24 mult=1 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
T {MT: W=120 L=1 nf=24. tail about 243 uA, 12 x the 20 uA reference (24 fingers of 5 um, as MNT); Vdsat about 0.13 V inside the 0.28 V left under the pair} -20 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 W=720 L=1 nf=24 mult=1 ad=104.4 as=113.1 pd=726.96 ps=787.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 540 30 0 1 {name=l23 lab=FP}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=VDD}
T {M3: W=720 L=1 nf=24. fold source 161 uA = 8 x reference (24 fingers of 30 um, as MPR); W/L 720 for a low Vdsat (0.09 V tt, 0.10 V slow_hot), so it keeps its r_o at Vds 0.19 to 0.21 V and leaves the rest of the top headroom to M5; L 1, not 2: at this Vds a longer device gains little r_o and costs fold-node C} 500 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M4 W=720 L=1 nf=24 mult=1 ad=104.4 as=113.1 pd=726.96 ps=787.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1060 30 0 1 {name=l27 lab=FN}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=VDD}
T {M4: W=720 L=1 nf=24. fold source twin of M3} 1020 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M5 W=100 L=0.5 nf=8 mult=1 ad=14.5 as=18.125 pd=102.32 ps=127.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l29 lab=FP}
C {lab_pin.sym} 1540 0 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 1580 30 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 1580 0 0 1 {name=l32 lab=VDD}
T {M5: W=100 L=0.5 nf=8. PMOS cascode, 38 uA; W/L 200 for a Vdsat of 0.09 to 0.10 V, so it stays in saturation with the output at 1.28 V (0.22 V of Vds at slow_hot); L 0.5, not 0.75: a quarter of the C_gs at equal W/L, fold pole gm5/C_fold well above the loop UGF (PM 70 deg), and near the edge of saturation r_o is no worse} 1540 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M6 W=100 L=0.5 nf=8 mult=1 ad=14.5 as=18.125 pd=102.32 ps=127.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=FN}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD}
T {M6: W=100 L=0.5 nf=8. PMOS cascode twin of M5} -20 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M7 W=24 L=0.5 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 500 300 0 0 {name=l38 lab=VBNC}
C {lab_pin.sym} 540 330 0 1 {name=l39 lab=SN}
C {lab_pin.sym} 540 300 0 1 {name=l40 lab=VSS}
T {M7: W=24 L=0.5 nf=4. NMOS cascode, 38 uA (1.6 uA/um, as MNSC); Vdsat 0.08 to 0.10 V so that with the output at 0.45 V it keeps 0.21 V of Vds; gm r_o about 110 at mid-swing} 500 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=M8 W=24 L=0.5 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 1020 300 0 0 {name=l42 lab=VBNC}
C {lab_pin.sym} 1060 330 0 1 {name=l43 lab=SP}
C {lab_pin.sym} 1060 300 0 1 {name=l44 lab=VSS}
T {M8: W=24 L=0.5 nf=4. NMOS cascode twin of M7} 1020 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=M9 W=18 L=0.5 nf=4 mult=1 ad=2.61 as=3.915 pd=19.16 ps=28.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l45 lab=SN}
C {lab_pin.sym} 1540 300 0 0 {name=l46 lab=CMC}
C {lab_pin.sym} 1580 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 300 0 1 {name=l48 lab=VSS}
T {M9: W=18 L=0.5 nf=4. CMFB-controlled sink, 38 uA = 2 x MNS (4 fingers of 4.5 um); Vds 0.21 to 0.24 V from VBNC; L 0.5 keeps its gate C near 35 fF, so the two gates on CMC (70 fF) stay near the 50 fF of sensing cap: CM loop UGF 30 MHz and a fast pull-in of CMC at start} 1540 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M10 W=18 L=0.5 nf=4 mult=1 ad=2.61 as=3.915 pd=19.16 ps=28.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=SP}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=CMC}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {M10: W=18 L=0.5 nf=4. CMFB-controlled sink twin of M9} -20 645 0 0 0.16 0.16 {}
