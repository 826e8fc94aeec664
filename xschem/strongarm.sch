v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=INP}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=INN}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=REFP}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=REFN}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=P1EB}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=TRK}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=TRKB}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=HLD}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=LATCH}
C {opin.sym} -400 -40 0 0 {name=p9 lab=Q}
C {opin.sym} -400 0 0 0 {name=p10 lab=QB}
C {iopin.sym} -400 40 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p12 lab=VSS}
T {GL holds VDD - a (INN + REFP) and GR holds VDD - a (INP + REFN), so GL > GR when INP - INN > REFP - REFN} -400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CIL model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l1 lab=GL}
C {lab_pin.sym} 0 230 0 1 {name=l2 lab=BIL}
T {a = C / (2C + C_gate), about 0.47} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CRL model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l3 lab=GL}
C {lab_pin.sym} 100 230 0 1 {name=l4 lab=BRL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CIR model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l5 lab=GR}
C {lab_pin.sym} 0 530 0 1 {name=l6 lab=BIR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 500 0 0 {name=CRR model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 470 0 1 {name=l7 lab=GR}
C {lab_pin.sym} 100 530 0 1 {name=l8 lab=BRR}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MTL W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=P1EB}
C {lab_pin.sym} 320 230 0 1 {name=l11 lab=GL}
C {lab_pin.sym} 320 200 0 1 {name=l12 lab=VDD}
T {top plates to VDD: full overdrive, opens on P1E} 350 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MTR W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 500 0 0 {name=l14 lab=P1EB}
C {lab_pin.sym} 320 530 0 1 {name=l15 lab=GR}
C {lab_pin.sym} 320 500 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 700 0 0 {name=MS1N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 670 0 1 {name=l17 lab=BIL}
C {lab_pin.sym} -320 700 0 0 {name=l18 lab=TRK}
C {lab_pin.sym} -280 730 0 1 {name=l19 lab=INN}
C {lab_pin.sym} -280 700 0 1 {name=l20 lab=VSS}
T {input TG, about 3.5 kOhm at slow_cold} -250 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 700 0 0 {name=MS1P W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -130 670 0 1 {name=l21 lab=INN}
C {lab_pin.sym} -170 700 0 0 {name=l22 lab=TRKB}
C {lab_pin.sym} -130 730 0 1 {name=l23 lab=BIL}
C {lab_pin.sym} -130 700 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 900 0 0 {name=MH1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 870 0 1 {name=l25 lab=BIL}
C {lab_pin.sym} -320 900 0 0 {name=l26 lab=HLD}
C {lab_pin.sym} -280 930 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -280 900 0 1 {name=l28 lab=VSS}
T {hold to VSS: full overdrive, so the kick meets matched R} -250 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 700 0 0 {name=MS2N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 670 0 1 {name=l29 lab=BRL}
C {lab_pin.sym} 130 700 0 0 {name=l30 lab=TRK}
C {lab_pin.sym} 170 730 0 1 {name=l31 lab=REFP}
C {lab_pin.sym} 170 700 0 1 {name=l32 lab=VSS}
T {tap TG} 200 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 700 0 0 {name=MS2P W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l33 lab=REFP}
C {lab_pin.sym} 280 700 0 0 {name=l34 lab=TRKB}
C {lab_pin.sym} 320 730 0 1 {name=l35 lab=BRL}
C {lab_pin.sym} 320 700 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 900 0 0 {name=MH2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 870 0 1 {name=l37 lab=BRL}
C {lab_pin.sym} 130 900 0 0 {name=l38 lab=HLD}
C {lab_pin.sym} 170 930 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 170 900 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=MS3N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l41 lab=BIR}
C {lab_pin.sym} 580 700 0 0 {name=l42 lab=TRK}
C {lab_pin.sym} 620 730 0 1 {name=l43 lab=INP}
C {lab_pin.sym} 620 700 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 700 0 0 {name=MS3P W=4 L=0.35 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 670 0 1 {name=l45 lab=INP}
C {lab_pin.sym} 730 700 0 0 {name=l46 lab=TRKB}
C {lab_pin.sym} 770 730 0 1 {name=l47 lab=BIR}
C {lab_pin.sym} 770 700 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MH3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l49 lab=BIR}
C {lab_pin.sym} 580 900 0 0 {name=l50 lab=HLD}
C {lab_pin.sym} 620 930 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 700 0 0 {name=MS4N W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 670 0 1 {name=l53 lab=BRR}
C {lab_pin.sym} 1030 700 0 0 {name=l54 lab=TRK}
C {lab_pin.sym} 1070 730 0 1 {name=l55 lab=REFN}
C {lab_pin.sym} 1070 700 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 700 0 0 {name=MS4P W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l57 lab=REFN}
C {lab_pin.sym} 1180 700 0 0 {name=l58 lab=TRKB}
C {lab_pin.sym} 1220 730 0 1 {name=l59 lab=BRR}
C {lab_pin.sym} 1220 700 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1050 900 0 0 {name=MH4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 870 0 1 {name=l61 lab=BRR}
C {lab_pin.sym} 1030 900 0 0 {name=l62 lab=HLD}
C {lab_pin.sym} 1070 930 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1070 900 0 1 {name=l64 lab=VSS}
T {strongarm: GL above GR at the decision drops OUTL first, so Q = 1} 1500 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l66 lab=LATCH}
C {lab_pin.sym} 1520 230 0 1 {name=l67 lab=OUTL}
C {lab_pin.sym} 1520 200 0 1 {name=l68 lab=VDD}
T {precharge} 1550 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M7 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1680 200 0 0 {name=l70 lab=OUTR}
C {lab_pin.sym} 1720 230 0 1 {name=l71 lab=OUTL}
C {lab_pin.sym} 1720 200 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=M8 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1880 200 0 0 {name=l74 lab=OUTL}
C {lab_pin.sym} 1920 230 0 1 {name=l75 lab=OUTR}
C {lab_pin.sym} 1920 200 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2080 200 0 0 {name=l78 lab=LATCH}
C {lab_pin.sym} 2120 230 0 1 {name=l79 lab=OUTR}
C {lab_pin.sym} 2120 200 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 400 0 0 {name=M5 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l81 lab=OUTL}
C {lab_pin.sym} 1680 400 0 0 {name=l82 lab=OUTR}
C {lab_pin.sym} 1720 430 0 1 {name=l83 lab=DL}
C {lab_pin.sym} 1720 400 0 1 {name=l84 lab=VSS}
T {LVT: no stall at slow_cold} 1750 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 400 0 0 {name=M6 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l85 lab=OUTR}
C {lab_pin.sym} 1880 400 0 0 {name=l86 lab=OUTL}
C {lab_pin.sym} 1920 430 0 1 {name=l87 lab=DR}
C {lab_pin.sym} 1920 400 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l90 lab=LATCH}
C {lab_pin.sym} 1520 430 0 1 {name=l91 lab=DL}
C {lab_pin.sym} 1520 400 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=LATCH}
C {lab_pin.sym} 2120 430 0 1 {name=l95 lab=DR}
C {lab_pin.sym} 2120 400 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M1 W=8 L=0.6 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l97 lab=DL}
C {lab_pin.sym} 1680 600 0 0 {name=l98 lab=GL}
C {lab_pin.sym} 1720 630 0 1 {name=l99 lab=TAIL}
C {lab_pin.sym} 1720 600 0 1 {name=l100 lab=VSS}
T {input pair: 2.2 mV of offset, divided by a} 1750 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=M2 W=8 L=0.6 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l101 lab=DR}
C {lab_pin.sym} 1880 600 0 0 {name=l102 lab=GR}
C {lab_pin.sym} 1920 630 0 1 {name=l103 lab=TAIL}
C {lab_pin.sym} 1920 600 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MT W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l105 lab=TAIL}
C {lab_pin.sym} 1780 800 0 0 {name=l106 lab=LATCH}
C {lab_pin.sym} 1820 830 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l108 lab=VSS}
T {narrow: slow tail, small kick} 1850 780 0 0 0.2 0.2 {}
T {buffers keep the SR latch state off OUTL and OUTR} 2400 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MLP1 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l110 lab=OUTL}
C {lab_pin.sym} 2420 330 0 1 {name=l111 lab=SL}
C {lab_pin.sym} 2420 300 0 1 {name=l112 lab=VDD}
T {low threshold} 2450 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 450 0 0 {name=MLN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 420 0 1 {name=l113 lab=SL}
C {lab_pin.sym} 2380 450 0 0 {name=l114 lab=OUTL}
C {lab_pin.sym} 2420 480 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2420 450 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=MLP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2580 300 0 0 {name=l118 lab=SL}
C {lab_pin.sym} 2620 330 0 1 {name=l119 lab=SLB}
C {lab_pin.sym} 2620 300 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 450 0 0 {name=MLN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 420 0 1 {name=l121 lab=SLB}
C {lab_pin.sym} 2580 450 0 0 {name=l122 lab=SL}
C {lab_pin.sym} 2620 480 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2620 450 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 650 0 0 {name=MRP1 W=0.5 L=0.3 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 620 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2380 650 0 0 {name=l126 lab=OUTR}
C {lab_pin.sym} 2420 680 0 1 {name=l127 lab=SR}
C {lab_pin.sym} 2420 650 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MRN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l129 lab=SR}
C {lab_pin.sym} 2380 800 0 0 {name=l130 lab=OUTR}
C {lab_pin.sym} 2420 830 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2420 800 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 650 0 0 {name=MRP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 620 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 2580 650 0 0 {name=l134 lab=SR}
C {lab_pin.sym} 2620 680 0 1 {name=l135 lab=SRB}
C {lab_pin.sym} 2620 650 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 800 0 0 {name=MRN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l137 lab=SRB}
C {lab_pin.sym} 2580 800 0 0 {name=l138 lab=SR}
C {lab_pin.sym} 2620 830 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2620 800 0 1 {name=l140 lab=VSS}
T {NAND SR latch} 2900 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 300 0 0 {name=MQP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 2880 300 0 0 {name=l142 lab=SLB}
C {lab_pin.sym} 2920 330 0 1 {name=l143 lab=Q}
C {lab_pin.sym} 2920 300 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 300 0 0 {name=MQP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 270 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 3080 300 0 0 {name=l146 lab=QB}
C {lab_pin.sym} 3120 330 0 1 {name=l147 lab=Q}
C {lab_pin.sym} 3120 300 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 450 0 0 {name=MQN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 420 0 1 {name=l149 lab=Q}
C {lab_pin.sym} 2880 450 0 0 {name=l150 lab=SLB}
C {lab_pin.sym} 2920 480 0 1 {name=l151 lab=XQ}
C {lab_pin.sym} 2920 450 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 450 0 0 {name=MQN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 420 0 1 {name=l153 lab=XQ}
C {lab_pin.sym} 3080 450 0 0 {name=l154 lab=QB}
C {lab_pin.sym} 3120 480 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3120 450 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 650 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 620 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 2880 650 0 0 {name=l158 lab=SRB}
C {lab_pin.sym} 2920 680 0 1 {name=l159 lab=QB}
C {lab_pin.sym} 2920 650 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 650 0 0 {name=MBP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 620 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 3080 650 0 0 {name=l162 lab=Q}
C {lab_pin.sym} 3120 680 0 1 {name=l163 lab=QB}
C {lab_pin.sym} 3120 650 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 800 0 0 {name=MBN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 770 0 1 {name=l165 lab=QB}
C {lab_pin.sym} 2880 800 0 0 {name=l166 lab=SRB}
C {lab_pin.sym} 2920 830 0 1 {name=l167 lab=XB}
C {lab_pin.sym} 2920 800 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 800 0 0 {name=MBN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 770 0 1 {name=l169 lab=XB}
C {lab_pin.sym} 3080 800 0 0 {name=l170 lab=Q}
C {lab_pin.sym} 3120 830 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 3120 800 0 1 {name=l172 lab=VSS}
