v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: mirrors the 20 uA IBIAS (sunk by the NMOS diode MB0) into the OTA's gate biases and the CMFB reference VBREF.} -300 -560 0 0 0.3 0.3 {}
T {No self-biased loop: IBIAS -> MB0 -> MB1, MB2 -> PMOS references -> NMOS references, in one direction; no start-up circuit is needed.} -300 -530 0 0 0.22 0.22 {}
T {Wide-swing (Sooch) references: each reference device has a cascode above it whose gate is VBPC or VBNC and whose current density is that of the OTA cascode it copies, so its Vds equals that of the OTA device it copies and the copies keep their ratios.} -300 -505 0 0 0.22 0.22 {}
T {The cascode levels are set for the top and bottom of the output swing, not its middle: VBPC leaves M3 about 2 Vdsat (0.15 to 0.22 V over the corners), VBNC leaves M9 0.21 to 0.24 V. Six branches of 20 uA: 0.22 mW at 1.8 V with IBIAS.} -300 -480 0 0 0.22 0.22 {}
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
T {MB0: W=10 L=1 nf=2. diode that sinks the 20 uA IBIAS; 5 um fingers as the tail} -20 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=MB1 W=10 L=1 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 500 -300 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 540 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 -300 0 1 {name=l8 lab=VSS}
T {MB1: W=10 L=1 nf=2. mirror of MB0: pulls 20 uA through the PMOS reference MPR/MPRC} 500 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=MB2 W=10 L=1 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l9 lab=VBPC}
C {lab_pin.sym} 1020 -300 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1060 -270 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 -300 0 1 {name=l12 lab=VSS}
T {MB2: W=10 L=1 nf=2. mirror of MB0: pulls 20 uA through the VBPC diode MPB} 1020 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -300 0 0 {name=MPR W=90 L=1 nf=3 mult=1 ad=17.4 as=17.4 pd=121.16 ps=121.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1540 -300 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1580 -270 0 1 {name=l15 lab=PR}
C {lab_pin.sym} 1580 -300 0 1 {name=l16 lab=VDD}
T {MPR: W=90 L=1 nf=3. PMOS reference, 20 uA: 3 fingers of 30 um as M3 (x8); gate on the stack top, so its Vds matches M3's (wide-swing mirror)} 1540 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRC W=50 L=0.5 nf=4 mult=1 ad=7.25 as=10.875 pd=51.16 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=PR}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VDD}
T {MPRC: W=50 L=0.5 nf=4. cascode of MPR, 4 fingers of 12.5 um as M5 at half M5's current: the same 0.4 uA/um as M5 (38 uA in 100 um), so PR sits at the fold node's voltage} -20 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPB W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 540 30 0 1 {name=l23 lab=VBPC}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=VDD}
T {MPB: W=10 L=1 nf=1. VBPC diode, 20 uA: Vsg = Vsg(M5) + Vds(M3), and Vds(M3) comes out at about 2 x Vdsat(M3): 0.19 V tt, 0.21 V slow_hot, 0.15 V slow_cold, 0.22 V fast_hot (both are PMOS overdrives at a fixed current, so they track); set for the top of the swing: at 1.71 V and an output of 1.35 V, M6 still has 0.15 V} 500 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPA W=90 L=1 nf=3 mult=1 ad=17.4 as=17.4 pd=121.16 ps=121.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1060 30 0 1 {name=l27 lab=PA}
C {lab_pin.sym} 1060 0 0 1 {name=l28 lab=VDD}
T {MPA: W=90 L=1 nf=3. 20 uA source for the VBNC diode, copy of MPR} 1020 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPAC W=50 L=0.5 nf=4 mult=1 ad=7.25 as=10.875 pd=51.16 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l29 lab=PA}
C {lab_pin.sym} 1540 0 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 1580 30 0 1 {name=l31 lab=VBNC}
C {lab_pin.sym} 1580 0 0 1 {name=l32 lab=VDD}
T {MPAC: W=50 L=0.5 nf=4. cascode of MPA, as MPRC} 1540 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPT W=90 L=1 nf=3 mult=1 ad=17.4 as=17.4 pd=121.16 ps=121.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=PT}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD}
T {MPT: W=90 L=1 nf=3. 20 uA source for the tail reference, copy of MPR} -20 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MPTC W=50 L=0.5 nf=4 mult=1 ad=7.25 as=10.875 pd=51.16 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l37 lab=PT}
C {lab_pin.sym} 500 300 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 540 330 0 1 {name=l39 lab=VBN}
C {lab_pin.sym} 540 300 0 1 {name=l40 lab=VDD}
T {MPTC: W=50 L=0.5 nf=4. cascode of MPT, as MPRC} 500 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 300 0 0 {name=MPS W=90 L=1 nf=3 mult=1 ad=17.4 as=17.4 pd=121.16 ps=121.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 300 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 1060 330 0 1 {name=l43 lab=PS}
C {lab_pin.sym} 1060 300 0 1 {name=l44 lab=VDD}
T {MPS: W=90 L=1 nf=3. 20 uA source for the sink reference VBREF, copy of MPR} 1020 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=MPSC W=50 L=0.5 nf=4 mult=1 ad=7.25 as=10.875 pd=51.16 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l45 lab=PS}
C {lab_pin.sym} 1540 300 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 1580 330 0 1 {name=l47 lab=VBREF}
C {lab_pin.sym} 1580 300 0 1 {name=l48 lab=VDD}
T {MPSC: W=50 L=0.5 nf=4. cascode of MPS, as MPRC} 1540 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNB W=2 L=1.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VBNC}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=VBNC}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {MNB: W=2 L=1.5 nf=1. VBNC diode, 20 uA in a narrow long device: Vgs about 0.93 V (tt) = Vgs(M7) + 0.21 V, so the sinks keep 0.21 V (tt) to 0.24 V (slow_hot) of Vds: about 2 x Vdsat(M9), and M7 keeps 0.21 V with the output at 0.45 V} -20 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNTC W=24 L=0.5 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l53 lab=VBN}
C {lab_pin.sym} 500 600 0 0 {name=l54 lab=VBNC}
C {lab_pin.sym} 540 630 0 1 {name=l55 lab=NT}
C {lab_pin.sym} 540 600 0 1 {name=l56 lab=VSS}
T {MNTC: W=24 L=0.5 nf=4. cascode of the tail reference, 4 fingers of 6 um as M7 at half M7's current density: its lower Vgs puts MNT's Vds at the tail's 0.28 V, so the tail is 12.0 x 20 uA and the sinks carry their design 2 x 20 uA (output CM within 2 mV of VCM at tt)} 500 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MNT W=10 L=1 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l57 lab=NT}
C {lab_pin.sym} 1020 600 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 1060 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l60 lab=VSS}
T {MNT: W=10 L=1 nf=2. tail reference, 20 uA: 2 fingers of 5 um as MT (x12); Vds 0.28 V, as the tail's} 1020 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MNSC W=12 L=0.5 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l61 lab=VBREF}
C {lab_pin.sym} 1540 600 0 0 {name=l62 lab=VBNC}
C {lab_pin.sym} 1580 630 0 1 {name=l63 lab=NS}
C {lab_pin.sym} 1580 600 0 1 {name=l64 lab=VSS}
T {MNSC: W=12 L=0.5 nf=2. cascode of the sink reference, 2 fingers of 6 um as M7 at M7's current density (20 uA in 12 um, M7 38 uA in 24 um), so MNS sits at the sinks' Vds} 1540 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNS W=9 L=0.5 nf=2 mult=1 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l65 lab=NS}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=VBREF}
C {lab_pin.sym} 20 930 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l68 lab=VSS}
T {MNS: W=9 L=0.5 nf=2. sink reference, 20 uA: 2 fingers of 4.5 um as M9 (x2); its gate is VBREF, the CMC voltage that gives the design sink current} -20 945 0 0 0.16 0.16 {}
