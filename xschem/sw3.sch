v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt; vh is 1.3 or 0.5 v, never mid-rail:} 240 100 0 0 0.2 0.2 {}
T {0.64 kohm at slow_cold, half the vm size} 240 120 0 0 0.2 0.2 {}
T {lvt; vm = 0.9 v is the weakest point:} 940 100 0 0 0.2 0.2 {}
T {0.71 kohm at slow_cold (budget 1 kohm)} 940 120 0 0 0.2 0.2 {}
T {lvt; as the vh gate} 1640 100 0 0 0.2 0.2 {}
T {pmos gate in 0.1 ns} 420 310 0 0 0.2 0.2 {}
T {p side: vh = vrp, vl = vrn; n side: vh = vrn, vl = vrp} 60 500 0 0 0.2 0.2 {}
N 60 -60 320 -60 {}
N 320 -60 580 -60 {}
N 580 -60 1020 -60 {}
N 1020 -60 1280 -60 {}
N 1280 -60 1720 -60 {}
N 1720 -60 1980 -60 {}
N 320 -60 320 -30 {}
N 580 -60 580 -30 {}
N 320 30 320 60 {}
N 320 60 580 60 {}
N 580 30 580 60 {}
N 580 60 660 60 {}
N 160 0 220 0 {}
N 220 0 280 0 {}
N 220 0 220 220 {}
N 220 220 280 220 {}
N 220 220 220 340 {}
N 220 340 280 340 {}
N 320 250 320 280 {}
N 320 280 320 310 {}
N 320 280 400 280 {}
N 1020 -60 1020 -30 {}
N 1280 -60 1280 -30 {}
N 1020 30 1020 60 {}
N 1020 60 1280 60 {}
N 1280 30 1280 60 {}
N 1280 60 1360 60 {}
N 860 0 920 0 {}
N 920 0 980 0 {}
N 920 0 920 220 {}
N 920 220 980 220 {}
N 920 220 920 340 {}
N 920 340 980 340 {}
N 1020 250 1020 280 {}
N 1020 280 1020 310 {}
N 1020 280 1100 280 {}
N 1720 -60 1720 -30 {}
N 1980 -60 1980 -30 {}
N 1720 30 1720 60 {}
N 1720 60 1980 60 {}
N 1980 30 1980 60 {}
N 1980 60 2060 60 {}
N 1560 0 1620 0 {}
N 1620 0 1680 0 {}
N 1620 0 1620 220 {}
N 1620 220 1680 220 {}
N 1620 220 1620 340 {}
N 1620 340 1680 340 {}
N 1720 250 1720 280 {}
N 1720 280 1720 310 {}
N 1720 280 1800 280 {}
C {iopin.sym} 60 -60 0 1 {name=p1 lab=BP}
C {ipin.sym} 160 0 0 0 {name=p2 lab=SELH}
C {ipin.sym} 860 0 0 0 {name=p3 lab=SELM}
C {ipin.sym} 1560 0 0 0 {name=p4 lab=SELL}
C {iopin.sym} 660 60 0 0 {name=p5 lab=VH}
C {iopin.sym} 1360 60 0 0 {name=p6 lab=VM}
C {iopin.sym} 2060 60 0 0 {name=p7 lab=VL}
C {iopin.sym} 60 420 0 1 {name=p8 lab=VDD}
C {iopin.sym} 60 450 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 0 0 0 {name=MNH W=5 L=0.15 body=VSS nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 560 0 0 0 {name=MPH W=10 L=0.35 body=VDD nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 220 0 0 {name=MPIH W=2 L=0.15 body=VDD nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 300 340 0 0 {name=MNIH W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 0 0 0 {name=MNM W=10 L=0.15 body=VSS nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1260 0 0 0 {name=MPM W=20 L=0.35 body=VDD nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 220 0 0 {name=MPIM W=2 L=0.15 body=VDD nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 340 0 0 {name=MNIM W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1700 0 0 0 {name=MNL W=5 L=0.15 body=VSS nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1960 0 0 0 {name=MPL W=10 L=0.35 body=VDD nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 220 0 0 {name=MPIL W=2 L=0.15 body=VDD nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 340 0 0 {name=MNIL W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 280 0 1 {name=l1 sig_type=std_logic lab=SELH_B}
C {lab_pin.sym} 540 0 0 0 {name=l2 sig_type=std_logic lab=SELH_B}
C {vdd.sym} 320 190 0 0 {name=l3 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 320 370 0 0 {name=l4 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} 1100 280 0 1 {name=l5 sig_type=std_logic lab=SELM_B}
C {lab_pin.sym} 1240 0 0 0 {name=l6 sig_type=std_logic lab=SELM_B}
C {vdd.sym} 1020 190 0 0 {name=l7 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 1020 370 0 0 {name=l8 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} 1800 280 0 1 {name=l9 sig_type=std_logic lab=SELL_B}
C {lab_pin.sym} 1940 0 0 0 {name=l10 sig_type=std_logic lab=SELL_B}
C {vdd.sym} 1720 190 0 0 {name=l11 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 1720 370 0 0 {name=l12 sig_type=std_logic lab=VSS global=false}
