v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with two equal NMOS input pairs: the signal pair INP/INN and the ladder-tap pair REFP/REFN.
Left branch (DL, OUTL) carries INP and REFN, right branch (DR, OUTR) carries INN and REFP, so the branch that discharges first
tells the sign of (INP - INN) - (REFP - REFN). Evaluates while LATCH is high, precharges OUTL, OUTR, DL, DR to VDD while it is low.
Two inverters a side buffer OUTL/OUTR into a NAND SR latch that holds the decision through precharge: OUTL falls first -> SLB falls -> Q = 1, i.e. Q = 1 when INP - INN > REFP - REFN.} -40 -520 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p0 lab=INP}
C {ipin.sym} -300 -260 0 0 {name=p1 lab=INN}
C {ipin.sym} -300 -220 0 0 {name=p2 lab=REFP}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=REFN}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=LATCH}
C {opin.sym} -300 -60 0 0 {name=p5 lab=Q}
C {opin.sym} -300 -20 0 0 {name=p6 lab=QB}
C {iopin.sym} -300 20 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MT W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 380 900 0 1 {name=l2 lab=LATCH}
C {lab_pin.sym} 420 930 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l4 lab=VSS}
T {MT: clock switch, narrow on purpose: it sets how fast the tail node falls (about 0.6 V) when LATCH rises, and so the kick current that the input gates push into their sources; at W = 4 the 100 ohm input side took a kick the taps did not, 8 mV of trip error at +-0.5 V; at W = 0.5 it is under 2 mV and the decision still takes < 2 ns at slow_cold} 450 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M1 W=8 L=0.6 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l5 lab=DL}
C {lab_pin.sym} -20 700 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 20 730 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 700 0 1 {name=l8 lab=VSS}
T {M1: input device, one of four equal: W*L = 4.8 um2 gives sigma(V_T) = 3.36/sqrt(W L) = 1.5 mV; the four add to about 2 to 2.8 x that at the input (at +-0.5 V one gate sits near V_T at slow_cold); L > min for matching, kept short enough to decide in < 1 ns} 50 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M2 W=8 L=0.6 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l9 lab=DL}
C {lab_pin.sym} 180 700 0 1 {name=l10 lab=REFN}
C {lab_pin.sym} 220 730 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 220 700 0 1 {name=l12 lab=VSS}
T {M2: as M1 (pair partner of M4)} 250 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M3 W=8 L=0.6 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l13 lab=DR}
C {lab_pin.sym} 580 700 0 1 {name=l14 lab=INN}
C {lab_pin.sym} 620 730 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 620 700 0 1 {name=l16 lab=VSS}
T {M3: as M1} 650 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M4 W=8 L=0.6 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l17 lab=DR}
C {lab_pin.sym} 780 700 0 1 {name=l18 lab=REFP}
C {lab_pin.sym} 820 730 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 820 700 0 1 {name=l20 lab=VSS}
T {M4: as M1} 850 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 450 0 0 {name=M5 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l21 lab=OUTL}
C {lab_pin.sym} 80 450 0 1 {name=l22 lab=OUTR}
C {lab_pin.sym} 120 480 0 1 {name=l23 lab=DL}
C {lab_pin.sym} 120 450 0 1 {name=l24 lab=VSS}
T {M5: NMOS latch, low V_T: at slow_cold (1.71 V, V_T about 0.7 V) a standard NMOS turns off before the PMOS pair turns on and the latch stalls for ns near the trip point; sigma(V_T) = 7 mV, divided by the integration gain at the input; short L for fast regeneration} 150 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 450 0 0 {name=M6 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l25 lab=OUTR}
C {lab_pin.sym} 680 450 0 1 {name=l26 lab=OUTL}
C {lab_pin.sym} 720 480 0 1 {name=l27 lab=DR}
C {lab_pin.sym} 720 450 0 1 {name=l28 lab=VSS}
T {M6: as M5} 750 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=M7 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 80 200 0 1 {name=l30 lab=OUTR}
C {lab_pin.sym} 120 230 0 1 {name=l31 lab=OUTL}
C {lab_pin.sym} 120 200 0 1 {name=l32 lab=VDD}
T {M7: PMOS latch: sigma(V_T) = 7.6 mV, turns on last so it enters divided by a large gain; short L so it regenerates fast and pulls the winning side back to VDD} 150 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M8 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 680 200 0 1 {name=l34 lab=OUTL}
C {lab_pin.sym} 720 230 0 1 {name=l35 lab=OUTR}
C {lab_pin.sym} 720 200 0 1 {name=l36 lab=VDD}
T {M8: as M7} 750 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -220 200 0 1 {name=l38 lab=LATCH}
C {lab_pin.sym} -180 230 0 1 {name=l39 lab=OUTL}
C {lab_pin.sym} -180 200 0 1 {name=l40 lab=VDD}
T {M9: precharge switch: resets its node to VDD in well under the 93.75 ns low phase; minimum size keeps its load small} -150 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 200 0 1 {name=l42 lab=LATCH}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=OUTR}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=VDD}
T {M10: as M9} 1050 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 500 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 470 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -220 500 0 1 {name=l46 lab=LATCH}
C {lab_pin.sym} -180 530 0 1 {name=l47 lab=DL}
C {lab_pin.sym} -180 500 0 1 {name=l48 lab=VDD}
T {M11: as M9; also resets DL so no charge of the last decision is left (no memory)} -150 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 980 500 0 1 {name=l50 lab=LATCH}
C {lab_pin.sym} 1020 530 0 1 {name=l51 lab=DR}
C {lab_pin.sym} 1020 500 0 1 {name=l52 lab=VDD}
T {M12: as M11} 1050 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MLN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l53 lab=SL}
C {lab_pin.sym} 1180 700 0 1 {name=l54 lab=OUTL}
C {lab_pin.sym} 1220 730 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l56 lab=VSS}
T {MLN1: buffer 1: isolates OUTL/OUTR from the SR latch, whose input load depends on its held state (a memory offset of > 5 mV without it); NMOS W/L 6.7 against PMOS 1.7 puts its threshold near 0.6 V, under the common-mode droop of OUTL/OUTR before regeneration} 1250 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MLP1 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 500 0 1 {name=l58 lab=OUTL}
C {lab_pin.sym} 1220 530 0 1 {name=l59 lab=SL}
C {lab_pin.sym} 1220 500 0 1 {name=l60 lab=VDD}
T {MLP1: as MLN1 (weak pull-up sets the low threshold)} 1250 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=MRN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l61 lab=SR}
C {lab_pin.sym} 2580 700 0 1 {name=l62 lab=OUTR}
C {lab_pin.sym} 2620 730 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2620 700 0 1 {name=l64 lab=VSS}
T {MRN1: as MLN1} 2650 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=MRP1 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2580 500 0 1 {name=l66 lab=OUTR}
C {lab_pin.sym} 2620 530 0 1 {name=l67 lab=SR}
C {lab_pin.sym} 2620 500 0 1 {name=l68 lab=VDD}
T {MRP1: as MLP1} 2650 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MLN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l69 lab=SLB}
C {lab_pin.sym} 1480 700 0 1 {name=l70 lab=SL}
C {lab_pin.sym} 1520 730 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 700 0 1 {name=l72 lab=VSS}
T {MLN2: buffer 2: restores the active-low sense for the NAND latch; minimum size, drives two gates} 1550 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MLP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1480 500 0 1 {name=l74 lab=SL}
C {lab_pin.sym} 1520 530 0 1 {name=l75 lab=SLB}
C {lab_pin.sym} 1520 500 0 1 {name=l76 lab=VDD}
T {MLP2: as MLN2} 1550 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 700 0 0 {name=MRN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 670 0 1 {name=l77 lab=SRB}
C {lab_pin.sym} 2880 700 0 1 {name=l78 lab=SR}
C {lab_pin.sym} 2920 730 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2920 700 0 1 {name=l80 lab=VSS}
T {MRN2: as MLN2} 2950 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 500 0 0 {name=MRP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 470 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2880 500 0 1 {name=l82 lab=SR}
C {lab_pin.sym} 2920 530 0 1 {name=l83 lab=SRB}
C {lab_pin.sym} 2920 500 0 1 {name=l84 lab=VDD}
T {MRP2: as MLN2} 2950 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MQP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1380 100 0 1 {name=l86 lab=SLB}
C {lab_pin.sym} 1420 130 0 1 {name=l87 lab=Q}
C {lab_pin.sym} 1420 100 0 1 {name=l88 lab=VDD}
T {MQP1: SR latch NAND device: minimum size, equal on both sides; holds the decision through precharge and drives the register input and its wire} 1450 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MQP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1580 100 0 1 {name=l90 lab=QB}
C {lab_pin.sym} 1620 130 0 1 {name=l91 lab=Q}
C {lab_pin.sym} 1620 100 0 1 {name=l92 lab=VDD}
T {MQP2: as MQP1} 1650 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MQN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 1380 300 0 1 {name=l94 lab=SLB}
C {lab_pin.sym} 1420 330 0 1 {name=l95 lab=XQ}
C {lab_pin.sym} 1420 300 0 1 {name=l96 lab=VSS}
T {MQN1: as MQP1} 1450 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MQN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l97 lab=XQ}
C {lab_pin.sym} 1580 300 0 1 {name=l98 lab=QB}
C {lab_pin.sym} 1620 330 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l100 lab=VSS}
T {MQN2: as MQP1} 1650 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1980 100 0 1 {name=l102 lab=SRB}
C {lab_pin.sym} 2020 130 0 1 {name=l103 lab=QB}
C {lab_pin.sym} 2020 100 0 1 {name=l104 lab=VDD}
T {MBP1: as MQP1} 2050 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=MBP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2180 100 0 1 {name=l106 lab=Q}
C {lab_pin.sym} 2220 130 0 1 {name=l107 lab=QB}
C {lab_pin.sym} 2220 100 0 1 {name=l108 lab=VDD}
T {MBP2: as MQP1} 2250 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MBN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l109 lab=QB}
C {lab_pin.sym} 1980 300 0 1 {name=l110 lab=SRB}
C {lab_pin.sym} 2020 330 0 1 {name=l111 lab=XB}
C {lab_pin.sym} 2020 300 0 1 {name=l112 lab=VSS}
T {MBN1: as MQP1} 2050 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MBN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l113 lab=XB}
C {lab_pin.sym} 2180 300 0 1 {name=l114 lab=Q}
C {lab_pin.sym} 2220 330 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2220 300 0 1 {name=l116 lab=VSS}
T {MBN2: as MQP1} 2250 280 0 0 0.2 0.2 {}
