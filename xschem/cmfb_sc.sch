v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {set a senses while p2 is low, set b while p1 is low;} 0 -260 0 0 0.2 0.2 {}
T {each is refreshed in the other phase} 0 -240 0 0 0.2 0.2 {}
T {lvt, least size} -60 220 0 0 0.2 0.2 {}
T {for least injection} -60 240 0 0 0.2 0.2 {}
T {2x w for holes} 200 220 0 0 0.2 0.2 {}
T {vbref near 0.7 v:} -60 -20 0 0 0.2 0.2 {}
T {nmos alone} -60 0 0 0 0.2 0.2 {}
T {25 ff; two a side} 440 -40 0 0 0.2 0.2 {}
T {= c_u / 3} 440 -20 0 0 0.2 0.2 {}
N 20 -160 20 -130 {}
N 20 -160 200 -160 {}
N 200 -160 420 -160 {}
N 420 -160 420 -130 {}
N 200 -160 200 -130 {}
N 20 -70 20 -50 {}
N 200 -70 200 -50 {}
N 420 -70 420 40 {}
N 20 40 20 70 {}
N 20 40 200 40 {}
N 200 40 380 40 {}
N 380 40 420 40 {}
N 420 40 560 40 {}
N 560 40 560 70 {}
N 200 40 200 70 {}
N 380 40 380 70 {}
N 20 130 20 160 {}
N 20 160 110 160 {}
N 110 160 200 160 {}
N 200 130 200 160 {}
N 380 130 380 160 {}
N 380 160 470 160 {}
N 470 160 560 160 {}
N 560 130 560 160 {}
N 110 160 110 190 {}
N 470 160 470 190 {}
N 820 -160 820 -130 {}
N 820 -160 1000 -160 {}
N 1000 -160 1220 -160 {}
N 1220 -160 1220 -130 {}
N 1000 -160 1000 -130 {}
N 820 -70 820 -50 {}
N 1000 -70 1000 -50 {}
N 1220 -70 1220 40 {}
N 820 40 820 70 {}
N 820 40 1000 40 {}
N 1000 40 1180 40 {}
N 1180 40 1220 40 {}
N 1220 40 1360 40 {}
N 1360 40 1360 70 {}
N 1000 40 1000 70 {}
N 1180 40 1180 70 {}
N 820 130 820 160 {}
N 820 160 910 160 {}
N 910 160 1000 160 {}
N 1000 130 1000 160 {}
N 1180 130 1180 160 {}
N 1180 160 1270 160 {}
N 1270 160 1360 160 {}
N 1360 130 1360 160 {}
N 910 160 910 190 {}
N 1270 160 1270 190 {}
N 20 340 20 370 {}
N 20 340 200 340 {}
N 200 340 420 340 {}
N 420 340 420 370 {}
N 200 340 200 370 {}
N 20 430 20 450 {}
N 200 430 200 450 {}
N 420 430 420 540 {}
N 20 540 20 570 {}
N 20 540 200 540 {}
N 200 540 380 540 {}
N 380 540 420 540 {}
N 420 540 560 540 {}
N 560 540 560 570 {}
N 200 540 200 570 {}
N 380 540 380 570 {}
N 20 630 20 660 {}
N 20 660 110 660 {}
N 110 660 200 660 {}
N 200 630 200 660 {}
N 380 630 380 660 {}
N 380 660 470 660 {}
N 470 660 560 660 {}
N 560 630 560 660 {}
N 110 660 110 690 {}
N 470 660 470 690 {}
N 820 340 820 370 {}
N 820 340 1000 340 {}
N 1000 340 1220 340 {}
N 1220 340 1220 370 {}
N 1000 340 1000 370 {}
N 820 430 820 450 {}
N 1000 430 1000 450 {}
N 1220 430 1220 540 {}
N 820 540 820 570 {}
N 820 540 1000 540 {}
N 1000 540 1180 540 {}
N 1180 540 1220 540 {}
N 1220 540 1360 540 {}
N 1360 540 1360 570 {}
N 1000 540 1000 570 {}
N 1180 540 1180 570 {}
N 820 630 820 660 {}
N 820 660 910 660 {}
N 910 660 1000 660 {}
N 1000 630 1000 660 {}
N 1180 630 1180 660 {}
N 1180 660 1270 660 {}
N 1270 660 1360 660 {}
N 1360 630 1360 660 {}
N 910 660 910 690 {}
N 1270 660 1270 690 {}
N 260 800 280 800 {}
N 260 800 260 860 {}
N 260 860 260 920 {}
N 260 920 280 920 {}
N 220 860 260 860 {}
N 320 830 320 860 {}
N 320 860 320 890 {}
N 320 860 400 860 {}
N 660 800 680 800 {}
N 660 800 660 860 {}
N 660 860 660 920 {}
N 660 920 680 920 {}
N 620 860 660 860 {}
N 720 830 720 860 {}
N 720 860 720 890 {}
N 720 860 800 860 {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=OUTP}
C {iopin.sym} -200 -165 0 1 {name=p2 lab=OUTN}
C {opin.sym} -200 -130 0 1 {name=p3 lab=CMC}
C {ipin.sym} -200 -95 0 0 {name=p4 lab=VCM}
C {ipin.sym} -200 -60 0 0 {name=p5 lab=VBREF}
C {ipin.sym} -200 -25 0 0 {name=p6 lab=P1}
C {ipin.sym} -200 10 0 0 {name=p7 lab=P2}
C {iopin.sym} -200 45 0 1 {name=p8 lab=VDD}
C {iopin.sym} -200 80 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 -100 0 0 {name=MN3AP W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 180 -100 0 0 {name=MN4AP W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -100 0 0 {name=CAP model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 100 0 0 {name=MN1AP W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 100 2 1 {name=MP1AP W=0.84 L=0.35 body=VDD nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 360 100 0 0 {name=MN2AP W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 100 2 1 {name=MP2AP W=0.84 L=0.35 body=VDD nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 -100 0 0 {name=MN3BP W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 980 -100 0 0 {name=MN4BP W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -100 0 0 {name=CBP model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 100 0 0 {name=MN1BP W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 980 100 2 1 {name=MP1BP W=0.84 L=0.35 body=VDD nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1160 100 0 0 {name=MN2BP W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1340 100 2 1 {name=MP2BP W=0.84 L=0.35 body=VDD nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 400 0 0 {name=MN3AN W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 180 400 0 0 {name=MN4AN W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 400 0 0 {name=CAN model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 600 0 0 {name=MN1AN W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 600 2 1 {name=MP1AN W=0.84 L=0.35 body=VDD nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 360 600 0 0 {name=MN2AN W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 600 2 1 {name=MP2AN W=0.84 L=0.35 body=VDD nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 400 0 0 {name=MN3BN W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 980 400 0 0 {name=MN4BN W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 400 0 0 {name=CBN model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 600 0 0 {name=MN1BN W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 980 600 2 1 {name=MP1BN W=0.84 L=0.35 body=VDD nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1160 600 0 0 {name=MN2BN W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1340 600 2 1 {name=MP2BN W=0.84 L=0.35 body=VDD nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 800 0 0 {name=MI1P W=0.84 L=0.15 body=VDD nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 300 920 0 0 {name=MI1N W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 800 0 0 {name=MI2P W=0.84 L=0.15 body=VDD nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 920 0 0 {name=MI2N W=0.42 L=0.15 body=VSS nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VBREF}
C {lab_pin.sym} 200 -50 0 0 {name=l2 sig_type=std_logic lab=CMC}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=P2}
C {lab_pin.sym} 160 -100 0 0 {name=l4 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 110 190 0 0 {name=l5 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 470 190 0 0 {name=l6 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=P2}
C {lab_pin.sym} 160 100 0 0 {name=l8 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 340 100 0 0 {name=l9 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 520 100 0 0 {name=l10 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 -50 0 0 {name=l11 sig_type=std_logic lab=VBREF}
C {lab_pin.sym} 1000 -50 0 0 {name=l12 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 780 -100 0 0 {name=l13 sig_type=std_logic lab=P1}
C {lab_pin.sym} 960 -100 0 0 {name=l14 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 910 190 0 0 {name=l15 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1270 190 0 0 {name=l16 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 100 0 0 {name=l17 sig_type=std_logic lab=P1}
C {lab_pin.sym} 960 100 0 0 {name=l18 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1140 100 0 0 {name=l19 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1320 100 0 0 {name=l20 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 450 0 0 {name=l21 sig_type=std_logic lab=VBREF}
C {lab_pin.sym} 200 450 0 0 {name=l22 sig_type=std_logic lab=CMC}
C {lab_pin.sym} -20 400 0 0 {name=l23 sig_type=std_logic lab=P2}
C {lab_pin.sym} 160 400 0 0 {name=l24 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 110 690 0 0 {name=l25 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 470 690 0 0 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 600 0 0 {name=l27 sig_type=std_logic lab=P2}
C {lab_pin.sym} 160 600 0 0 {name=l28 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 340 600 0 0 {name=l29 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 520 600 0 0 {name=l30 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 450 0 0 {name=l31 sig_type=std_logic lab=VBREF}
C {lab_pin.sym} 1000 450 0 0 {name=l32 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 780 400 0 0 {name=l33 sig_type=std_logic lab=P1}
C {lab_pin.sym} 960 400 0 0 {name=l34 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 910 690 0 0 {name=l35 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1270 690 0 0 {name=l36 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 780 600 0 0 {name=l37 sig_type=std_logic lab=P1}
C {lab_pin.sym} 960 600 0 0 {name=l38 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1140 600 0 0 {name=l39 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1320 600 0 0 {name=l40 sig_type=std_logic lab=P1}
C {lab_pin.sym} 220 860 0 0 {name=l41 sig_type=std_logic lab=P1}
C {lab_pin.sym} 400 860 0 1 {name=l42 sig_type=std_logic lab=P1B}
C {vdd.sym} 320 770 0 0 {name=l43 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 320 950 0 0 {name=l44 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} 620 860 0 0 {name=l45 sig_type=std_logic lab=P2}
C {lab_pin.sym} 800 860 0 1 {name=l46 sig_type=std_logic lab=P2B}
C {vdd.sym} 720 770 0 0 {name=l47 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 720 950 0 0 {name=l48 sig_type=std_logic lab=VSS global=false}
