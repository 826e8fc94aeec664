v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p0 lab=P1E}
C {opin.sym} -400 -260 0 0 {name=p1 lab=P1EB}
C {opin.sym} -400 -220 0 0 {name=p2 lab=TRK}
C {opin.sym} -400 -180 0 0 {name=p3 lab=TRKB}
C {opin.sym} -400 -140 0 0 {name=p4 lab=HLD}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=VSS}
T {P1EB opens the comparators' top plates. TRK is high while D4 and D8 are high and HLD is low, HLD while both are low and TRKB is high} -400 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 200 0 0 {name=MP0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -320 200 0 0 {name=l2 lab=P1E}
C {lab_pin.sym} -280 230 0 1 {name=l3 lab=P1EB}
C {lab_pin.sym} -280 200 0 1 {name=l4 lab=VDD}
T {twelve top-plate gates and the line} -250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 350 0 0 {name=MN0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 320 0 1 {name=l5 lab=P1EB}
C {lab_pin.sym} -320 350 0 0 {name=l6 lab=P1E}
C {lab_pin.sym} -280 380 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 350 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -130 200 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -110 170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -150 200 0 0 {name=l10 lab=P1EB}
C {lab_pin.sym} -110 230 0 1 {name=l11 lab=D2}
C {lab_pin.sym} -110 200 0 1 {name=l12 lab=VDD}
T {delay} -80 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -130 350 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -110 320 0 1 {name=l13 lab=D2}
C {lab_pin.sym} -150 350 0 0 {name=l14 lab=P1EB}
C {lab_pin.sym} -110 380 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -110 350 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 200 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l18 lab=D2}
C {lab_pin.sym} 60 230 0 1 {name=l19 lab=D3}
C {lab_pin.sym} 60 200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 350 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 320 0 1 {name=l21 lab=D3}
C {lab_pin.sym} 20 350 0 0 {name=l22 lab=D2}
C {lab_pin.sym} 60 380 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 60 350 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 210 200 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 190 200 0 0 {name=l26 lab=D3}
C {lab_pin.sym} 230 230 0 1 {name=l27 lab=D4}
C {lab_pin.sym} 230 200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 210 350 0 0 {name=MN3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 320 0 1 {name=l29 lab=D4}
C {lab_pin.sym} 190 350 0 0 {name=l30 lab=D3}
C {lab_pin.sym} 230 380 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 230 350 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 380 200 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 360 200 0 0 {name=l34 lab=D4}
C {lab_pin.sym} 400 230 0 1 {name=l35 lab=D5}
C {lab_pin.sym} 400 200 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 350 0 0 {name=MN4 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 320 0 1 {name=l37 lab=D5}
C {lab_pin.sym} 360 350 0 0 {name=l38 lab=D4}
C {lab_pin.sym} 400 380 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 400 350 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 200 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 530 200 0 0 {name=l42 lab=D5}
C {lab_pin.sym} 570 230 0 1 {name=l43 lab=D6}
C {lab_pin.sym} 570 200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 550 350 0 0 {name=MN5 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 320 0 1 {name=l45 lab=D6}
C {lab_pin.sym} 530 350 0 0 {name=l46 lab=D5}
C {lab_pin.sym} 570 380 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 570 350 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 700 200 0 0 {name=l50 lab=D6}
C {lab_pin.sym} 740 230 0 1 {name=l51 lab=D7}
C {lab_pin.sym} 740 200 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 350 0 0 {name=MN6 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 320 0 1 {name=l53 lab=D7}
C {lab_pin.sym} 700 350 0 0 {name=l54 lab=D6}
C {lab_pin.sym} 740 380 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 740 350 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 890 200 0 0 {name=MP7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 910 170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 870 200 0 0 {name=l58 lab=D7}
C {lab_pin.sym} 910 230 0 1 {name=l59 lab=D8}
C {lab_pin.sym} 910 200 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 890 350 0 0 {name=MN7 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 910 320 0 1 {name=l61 lab=D8}
C {lab_pin.sym} 870 350 0 0 {name=l62 lab=D7}
C {lab_pin.sym} 910 380 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 910 350 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 600 0 0 {name=MAP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -320 600 0 0 {name=l66 lab=D4}
C {lab_pin.sym} -280 630 0 1 {name=l67 lab=X1}
C {lab_pin.sym} -280 600 0 1 {name=l68 lab=VDD}
T {nand3: TRK waits for HLD low} -250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -130 600 0 0 {name=MAP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -110 570 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} -150 600 0 0 {name=l70 lab=D8}
C {lab_pin.sym} -110 630 0 1 {name=l71 lab=X1}
C {lab_pin.sym} -110 600 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 600 0 0 {name=MAP3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l74 lab=HLDN}
C {lab_pin.sym} 60 630 0 1 {name=l75 lab=X1}
C {lab_pin.sym} 60 600 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 750 0 0 {name=MAN1 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 720 0 1 {name=l77 lab=X1}
C {lab_pin.sym} -320 750 0 0 {name=l78 lab=D4}
C {lab_pin.sym} -280 780 0 1 {name=l79 lab=XA}
C {lab_pin.sym} -280 750 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -130 750 0 0 {name=MAN2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -110 720 0 1 {name=l81 lab=XA}
C {lab_pin.sym} -150 750 0 0 {name=l82 lab=D8}
C {lab_pin.sym} -110 780 0 1 {name=l83 lab=XB}
C {lab_pin.sym} -110 750 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 750 0 0 {name=MAN3 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 720 0 1 {name=l85 lab=XB}
C {lab_pin.sym} 20 750 0 0 {name=l86 lab=HLDN}
C {lab_pin.sym} 60 780 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 60 750 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 210 600 0 0 {name=MTP W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 570 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 190 600 0 0 {name=l90 lab=X1}
C {lab_pin.sym} 230 630 0 1 {name=l91 lab=TRK}
C {lab_pin.sym} 230 600 0 1 {name=l92 lab=VDD}
T {70 fF} 260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 210 750 0 0 {name=MTN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 720 0 1 {name=l93 lab=TRK}
C {lab_pin.sym} 190 750 0 0 {name=l94 lab=X1}
C {lab_pin.sym} 230 780 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 230 750 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 380 600 0 0 {name=MTBP W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 360 600 0 0 {name=l98 lab=TRK}
C {lab_pin.sym} 400 630 0 1 {name=l99 lab=TRKB}
C {lab_pin.sym} 400 600 0 1 {name=l100 lab=VDD}
T {250 fF of PMOS gates} 430 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 750 0 0 {name=MTBN W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 720 0 1 {name=l101 lab=TRKB}
C {lab_pin.sym} 360 750 0 0 {name=l102 lab=TRK}
C {lab_pin.sym} 400 780 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 400 750 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 600 0 0 {name=MFP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 570 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 530 600 0 0 {name=l106 lab=TRKB}
C {lab_pin.sym} 570 630 0 1 {name=l107 lab=TRKBN}
C {lab_pin.sym} 570 600 0 1 {name=l108 lab=VDD}
T {senses the line} 600 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 750 0 0 {name=MFN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 720 0 1 {name=l109 lab=TRKBN}
C {lab_pin.sym} 530 750 0 0 {name=l110 lab=TRKB}
C {lab_pin.sym} 570 780 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 570 750 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 1000 0 0 {name=MOP1 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 970 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -320 1000 0 0 {name=l114 lab=D4}
C {lab_pin.sym} -280 1030 0 1 {name=l115 lab=XO1}
C {lab_pin.sym} -280 1000 0 1 {name=l116 lab=VDD}
T {nor3: HLD waits for TRKB high} -250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -130 1000 0 0 {name=MOP2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -110 970 0 1 {name=l117 lab=XO1}
C {lab_pin.sym} -150 1000 0 0 {name=l118 lab=D8}
C {lab_pin.sym} -110 1030 0 1 {name=l119 lab=XO2}
C {lab_pin.sym} -110 1000 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 1000 0 0 {name=MOP3 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 970 0 1 {name=l121 lab=XO2}
C {lab_pin.sym} 20 1000 0 0 {name=l122 lab=TRKBN}
C {lab_pin.sym} 60 1030 0 1 {name=l123 lab=X2}
C {lab_pin.sym} 60 1000 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 1150 0 0 {name=MON1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1120 0 1 {name=l125 lab=X2}
C {lab_pin.sym} -320 1150 0 0 {name=l126 lab=D4}
C {lab_pin.sym} -280 1180 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} -280 1150 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -130 1150 0 0 {name=MON2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -110 1120 0 1 {name=l129 lab=X2}
C {lab_pin.sym} -150 1150 0 0 {name=l130 lab=D8}
C {lab_pin.sym} -110 1180 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} -110 1150 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 1150 0 0 {name=MON3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1120 0 1 {name=l133 lab=X2}
C {lab_pin.sym} 20 1150 0 0 {name=l134 lab=TRKBN}
C {lab_pin.sym} 60 1180 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 60 1150 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 210 1000 0 0 {name=MHP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 970 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 190 1000 0 0 {name=l138 lab=X2}
C {lab_pin.sym} 230 1030 0 1 {name=l139 lab=X3}
C {lab_pin.sym} 230 1000 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 210 1150 0 0 {name=MHN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 1120 0 1 {name=l141 lab=X3}
C {lab_pin.sym} 190 1150 0 0 {name=l142 lab=X2}
C {lab_pin.sym} 230 1180 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 230 1150 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 380 1000 0 0 {name=MHP2 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 360 1000 0 0 {name=l146 lab=X3}
C {lab_pin.sym} 400 1030 0 1 {name=l147 lab=HLD}
C {lab_pin.sym} 400 1000 0 1 {name=l148 lab=VDD}
T {60 fF} 430 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 1150 0 0 {name=MHN2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1120 0 1 {name=l149 lab=HLD}
C {lab_pin.sym} 360 1150 0 0 {name=l150 lab=X3}
C {lab_pin.sym} 400 1180 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 400 1150 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 550 1000 0 0 {name=MFP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 970 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 530 1000 0 0 {name=l154 lab=HLD}
C {lab_pin.sym} 570 1030 0 1 {name=l155 lab=HLDN}
C {lab_pin.sym} 570 1000 0 1 {name=l156 lab=VDD}
T {senses the line} 600 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 1150 0 0 {name=MFN2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 1120 0 1 {name=l157 lab=HLDN}
C {lab_pin.sym} 530 1150 0 0 {name=l158 lab=HLD}
C {lab_pin.sym} 570 1180 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 570 1150 0 1 {name=l160 lab=VSS}
