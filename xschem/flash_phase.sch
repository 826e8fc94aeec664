v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p1eb opens the comparators top plates; trk is high while d4 and d8 are high} -120 -400 0 0 0.2 0.2 {}
T {and hld is low, hld while both are low and trkb is high} -120 -380 0 0 0.2 0.2 {}
T {twelve top-plate gates and the line} -100 120 0 0 0.2 0.2 {}
T {delay} 300 120 0 0 0.2 0.2 {}
T {nand3: trk waits for hld low} -100 250 0 0 0.2 0.2 {}
T {70 ff} 680 570 0 0 0.2 0.2 {}
T {250 ff of pmos gates} 940 570 0 0 0.2 0.2 {}
T {senses the line} 1200 570 0 0 0.2 0.2 {}
T {nor3: hld waits for trkb high} 160 1370 0 0 0.2 0.2 {}
T {60 ff} 940 1330 0 0 0.2 0.2 {}
T {senses the line} 1200 1330 0 0 0.2 0.2 {}
N -40 -70 -20 -70 {}
N -40 -70 -40 0 {}
N -40 0 -40 70 {}
N -40 70 -20 70 {}
N 20 -40 20 0 {}
N 20 0 20 40 {}
N -120 0 -40 0 {}
N 20 0 140 0 {}
N 140 -160 140 0 {}
N 140 -160 180 -160 {}
N 220 -70 240 -70 {}
N 220 -70 220 0 {}
N 220 0 220 70 {}
N 220 70 240 70 {}
N 280 -40 280 0 {}
N 280 0 280 40 {}
N 20 0 140 0 {}
N 140 0 220 0 {}
N 420 -70 440 -70 {}
N 420 -70 420 0 {}
N 420 0 420 70 {}
N 420 70 440 70 {}
N 480 -40 480 0 {}
N 480 0 480 40 {}
N 280 0 420 0 {}
N 620 -70 640 -70 {}
N 620 -70 620 0 {}
N 620 0 620 70 {}
N 620 70 640 70 {}
N 680 -40 680 0 {}
N 680 0 680 40 {}
N 480 0 620 0 {}
N 680 0 740 0 {}
N 820 -70 840 -70 {}
N 820 -70 820 0 {}
N 820 0 820 70 {}
N 820 70 840 70 {}
N 880 -40 880 0 {}
N 880 0 880 40 {}
N 680 0 740 0 {}
N 740 0 820 0 {}
N 1020 -70 1040 -70 {}
N 1020 -70 1020 0 {}
N 1020 0 1020 70 {}
N 1020 70 1040 70 {}
N 1080 -40 1080 0 {}
N 1080 0 1080 40 {}
N 880 0 1020 0 {}
N 1220 -70 1240 -70 {}
N 1220 -70 1220 0 {}
N 1220 0 1220 70 {}
N 1220 70 1240 70 {}
N 1280 -40 1280 0 {}
N 1280 0 1280 40 {}
N 1080 0 1220 0 {}
N 1420 -70 1440 -70 {}
N 1420 -70 1420 0 {}
N 1420 0 1420 70 {}
N 1420 70 1440 70 {}
N 1480 -40 1480 0 {}
N 1480 0 1480 40 {}
N 1280 0 1420 0 {}
N 1480 0 1540 0 {}
N 20 370 20 400 {}
N 200 370 200 400 {}
N 380 370 380 400 {}
N 20 400 200 400 {}
N 200 400 380 400 {}
N 20 400 20 450 {}
N 20 510 20 560 {}
N 20 620 20 670 {}
N 600 330 620 330 {}
N 600 330 600 400 {}
N 600 400 600 470 {}
N 600 470 620 470 {}
N 660 360 660 400 {}
N 660 400 660 440 {}
N 380 400 600 400 {}
N 860 330 880 330 {}
N 860 330 860 400 {}
N 860 400 860 470 {}
N 860 470 880 470 {}
N 920 360 920 400 {}
N 920 400 920 440 {}
N 660 400 780 400 {}
N 780 400 860 400 {}
N 780 240 780 400 {}
N 780 240 820 240 {}
N 1120 330 1140 330 {}
N 1120 330 1120 400 {}
N 1120 400 1120 470 {}
N 1120 470 1140 470 {}
N 1180 360 1180 400 {}
N 1180 400 1180 440 {}
N 920 400 1040 400 {}
N 1040 400 1120 400 {}
N 1040 240 1040 400 {}
N 1040 240 1080 240 {}
N 1180 400 1260 400 {}
N 20 990 20 1040 {}
N 20 1100 20 1150 {}
N 20 1210 200 1210 {}
N 200 1210 380 1210 {}
N 20 1210 20 1250 {}
N 200 1210 200 1250 {}
N 380 1210 380 1250 {}
N 600 1140 620 1140 {}
N 600 1140 600 1210 {}
N 600 1210 600 1280 {}
N 600 1280 620 1280 {}
N 660 1170 660 1210 {}
N 660 1210 660 1250 {}
N 380 1210 600 1210 {}
N 860 1140 880 1140 {}
N 860 1140 860 1210 {}
N 860 1210 860 1280 {}
N 860 1280 880 1280 {}
N 920 1170 920 1210 {}
N 920 1210 920 1250 {}
N 660 1210 860 1210 {}
N 1120 1140 1140 1140 {}
N 1120 1140 1120 1210 {}
N 1120 1210 1120 1280 {}
N 1120 1280 1140 1280 {}
N 1180 1170 1180 1210 {}
N 1180 1210 1180 1250 {}
N 920 1210 1040 1210 {}
N 1040 1210 1120 1210 {}
N 1040 1050 1040 1210 {}
N 1040 1050 1080 1050 {}
N 1180 1210 1260 1210 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=P1E}
C {opin.sym} 180 -160 0 0 {name=p2 lab=P1EB}
C {opin.sym} 820 240 0 0 {name=p3 lab=TRK}
C {opin.sym} 1080 240 0 0 {name=p4 lab=TRKB}
C {opin.sym} 1080 1050 0 0 {name=p5 lab=HLD}
C {iopin.sym} -120 -300 0 1 {name=p6 lab=VDD}
C {iopin.sym} -120 -270 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -70 0 0 {name=MP0 W=2 L=0.15 body=VDD nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 70 0 0 {name=MN0 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 260 -70 0 0 {name=MP1 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 70 0 0 {name=MN1 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -70 0 0 {name=MP2 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 460 70 0 0 {name=MN2 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 660 -70 0 0 {name=MP3 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 660 70 0 0 {name=MN3 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 860 -70 0 0 {name=MP4 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 860 70 0 0 {name=MN4 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1060 -70 0 0 {name=MP5 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1060 70 0 0 {name=MN5 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 -70 0 0 {name=MP6 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 70 0 0 {name=MN6 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1460 -70 0 0 {name=MP7 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1460 70 0 0 {name=MN7 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 340 0 0 {name=MAP1 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 180 340 0 0 {name=MAP2 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 360 340 0 0 {name=MAP3 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 480 0 0 {name=MAN1 W=1.5 L=0.15 body=VSS nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 590 0 0 {name=MAN2 W=1.5 L=0.15 body=VSS nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 700 0 0 {name=MAN3 W=1.5 L=0.15 body=VSS nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 640 330 0 0 {name=MTP W=4 L=0.15 body=VDD nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 640 470 0 0 {name=MTN W=2 L=0.15 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 900 330 0 0 {name=MTBP W=8 L=0.15 body=VDD nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 470 0 0 {name=MTBN W=4 L=0.15 body=VSS nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 330 0 0 {name=MFP1 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 470 0 0 {name=MFN1 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 960 0 0 {name=MOP1 W=3 L=0.15 body=VDD nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1070 0 0 {name=MOP2 W=3 L=0.15 body=VDD nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1180 0 0 {name=MOP3 W=3 L=0.15 body=VDD nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 1280 0 0 {name=MON1 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 180 1280 0 0 {name=MON2 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 1280 0 0 {name=MON3 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 640 1140 0 0 {name=MHP1 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 640 1280 0 0 {name=MHN1 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 900 1140 0 0 {name=MHP2 W=4 L=0.15 body=VDD nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 1280 0 0 {name=MHN2 W=2 L=0.15 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 1140 0 0 {name=MFP2 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 1280 0 0 {name=MFN2 W=0.5 L=0.15 body=VSS nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {vdd.sym} 20 -100 0 0 {name=l1 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 20 100 0 0 {name=l2 sig_type=std_logic lab=VSS global=false}
C {vdd.sym} 280 -100 0 0 {name=l3 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 280 100 0 0 {name=l4 sig_type=std_logic lab=VSS global=false}
C {vdd.sym} 480 -100 0 0 {name=l5 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 480 100 0 0 {name=l6 sig_type=std_logic lab=VSS global=false}
C {vdd.sym} 680 -100 0 0 {name=l7 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 680 100 0 0 {name=l8 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} 740 0 0 1 {name=l9 sig_type=std_logic lab=D4}
C {vdd.sym} 880 -100 0 0 {name=l10 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 880 100 0 0 {name=l11 sig_type=std_logic lab=VSS global=false}
C {vdd.sym} 1080 -100 0 0 {name=l12 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 1080 100 0 0 {name=l13 sig_type=std_logic lab=VSS global=false}
C {vdd.sym} 1280 -100 0 0 {name=l14 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 1280 100 0 0 {name=l15 sig_type=std_logic lab=VSS global=false}
C {vdd.sym} 1480 -100 0 0 {name=l16 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 1480 100 0 0 {name=l17 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} 1540 0 0 1 {name=l18 sig_type=std_logic lab=D8}
C {vdd.sym} 20 310 0 0 {name=l19 sig_type=std_logic lab=VDD global=false}
C {lab_pin.sym} -20 340 0 0 {name=l20 sig_type=std_logic lab=D4}
C {vdd.sym} 200 310 0 0 {name=l21 sig_type=std_logic lab=VDD global=false}
C {lab_pin.sym} 160 340 0 0 {name=l22 sig_type=std_logic lab=D8}
C {vdd.sym} 380 310 0 0 {name=l23 sig_type=std_logic lab=VDD global=false}
C {lab_pin.sym} 340 340 0 0 {name=l24 sig_type=std_logic lab=HLDN}
C {gnd.sym} 20 730 0 0 {name=l25 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} -20 480 0 0 {name=l26 sig_type=std_logic lab=D4}
C {lab_pin.sym} -20 590 0 0 {name=l27 sig_type=std_logic lab=D8}
C {lab_pin.sym} -20 700 0 0 {name=l28 sig_type=std_logic lab=HLDN}
C {vdd.sym} 660 300 0 0 {name=l29 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 660 500 0 0 {name=l30 sig_type=std_logic lab=VSS global=false}
C {vdd.sym} 920 300 0 0 {name=l31 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 920 500 0 0 {name=l32 sig_type=std_logic lab=VSS global=false}
C {vdd.sym} 1180 300 0 0 {name=l33 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 1180 500 0 0 {name=l34 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} 1260 400 0 1 {name=l35 sig_type=std_logic lab=TRKBN}
C {vdd.sym} 20 930 0 0 {name=l36 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 20 1310 0 0 {name=l37 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} -20 1280 0 0 {name=l38 sig_type=std_logic lab=D4}
C {gnd.sym} 200 1310 0 0 {name=l39 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} 160 1280 0 0 {name=l40 sig_type=std_logic lab=D8}
C {gnd.sym} 380 1310 0 0 {name=l41 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} 340 1280 0 0 {name=l42 sig_type=std_logic lab=TRKBN}
C {lab_pin.sym} -20 960 0 0 {name=l43 sig_type=std_logic lab=D4}
C {lab_pin.sym} -20 1070 0 0 {name=l44 sig_type=std_logic lab=D8}
C {lab_pin.sym} -20 1180 0 0 {name=l45 sig_type=std_logic lab=TRKBN}
C {vdd.sym} 660 1110 0 0 {name=l46 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 660 1310 0 0 {name=l47 sig_type=std_logic lab=VSS global=false}
C {vdd.sym} 920 1110 0 0 {name=l48 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 920 1310 0 0 {name=l49 sig_type=std_logic lab=VSS global=false}
C {vdd.sym} 1180 1110 0 0 {name=l50 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 1180 1310 0 0 {name=l51 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} 1260 1210 0 1 {name=l52 sig_type=std_logic lab=HLDN}
