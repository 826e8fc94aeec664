v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gl holds vdd - a (inn + refp), gr holds vdd - a (inp + refn):} -1500 -560 0 0 0.2 0.2 {}
T {gl > gr when inp - inn > refp - refn, and q = 1} -1500 -540 0 0 0.2 0.2 {}
T {a = c / (2c + c_gate), about 0.47} -1000 -20 0 0 0.2 0.2 {}
T {top plates to vdd: full overdrive, opens on p1e} -1010 -230 0 0 0.2 0.2 {}
T {input tg, about 3.5 kohm at slow_cold; tap tg half of it} -1400 280 0 0 0.2 0.2 {}
T {hold to vss: full overdrive, so the kick meets matched r} -1400 300 0 0 0.2 0.2 {}
T {lvt: no stall at slow_cold} -60 -180 0 0 0.2 0.2 {}
T {input pair: 2.2 mv of offset, divided by a} -340 -40 0 0 0.2 0.2 {}
T {w 1: no stall of a small input at slow_hot} 20 80 0 0 0.2 0.2 {}
T {buffers keep the latch state off outl and outr} -900 740 0 0 0.2 0.2 {}
T {low threshold (w 0.5, l 0.3)} -900 1000 0 0 0.2 0.2 {}
T {nand sr latch} -240 740 0 0 0.2 0.2 {}
N -120 -310 -120 -290 {}
N -120 -290 -120 -250 {}
N -360 -310 -360 -290 {}
N -360 -290 -200 -290 {}
N -200 -290 -120 -290 {}
N -80 -340 -60 -340 {}
N -60 -340 -60 -270 {}
N -60 -270 -60 -220 {}
N -80 -220 -60 -220 {}
N -120 -190 -120 -140 {}
N -120 -140 -120 -130 {}
N -360 -140 -120 -140 {}
N -420 -340 -400 -340 {}
N -420 -340 -420 -260 {}
N -420 -260 -420 -170 {}
N -420 -170 -400 -170 {}
N -440 -260 -420 -260 {}
N -120 -70 -120 -40 {}
N -120 -40 0 -40 {}
N 120 -310 120 -270 {}
N 120 -270 120 -250 {}
N 360 -310 360 -270 {}
N 120 -270 200 -270 {}
N 200 -270 360 -270 {}
N 60 -340 80 -340 {}
N 60 -340 60 -290 {}
N 60 -290 60 -220 {}
N 60 -220 80 -220 {}
N 120 -190 120 -140 {}
N 120 -140 120 -130 {}
N 120 -140 360 -140 {}
N 400 -340 420 -340 {}
N 420 -340 420 -260 {}
N 420 -260 420 -170 {}
N 400 -170 420 -170 {}
N 420 -260 440 -260 {}
N 120 -70 120 -40 {}
N 0 -40 120 -40 {}
N -120 -290 60 -290 {}
N -60 -270 120 -270 {}
N 0 -40 0 -10 {}
N -80 20 -40 20 {}
N -700 -100 -620 -100 {}
N -620 -100 -160 -100 {}
N -620 -100 -620 -20 {}
N -620 -20 -620 140 {}
N -620 140 -620 360 {}
N -700 -140 -700 -100 {}
N -760 -20 -760 10 {}
N -760 -20 -620 -20 {}
N -760 70 -760 120 {}
N -1300 120 -1120 120 {}
N -1120 120 -920 120 {}
N -920 120 -760 120 {}
N -1300 120 -1300 150 {}
N -920 120 -920 150 {}
N -1120 120 -1120 150 {}
N -1120 210 -1120 240 {}
N -1300 240 -1120 240 {}
N -1300 210 -1300 240 {}
N -1400 240 -1300 240 {}
N -760 360 -760 390 {}
N -760 360 -620 360 {}
N -760 450 -760 500 {}
N -1300 500 -1120 500 {}
N -1120 500 -920 500 {}
N -920 500 -760 500 {}
N -1300 500 -1300 530 {}
N -920 500 -920 530 {}
N -1120 500 -1120 530 {}
N -1120 590 -1120 620 {}
N -1300 620 -1120 620 {}
N -1300 590 -1300 620 {}
N -1400 620 -1300 620 {}
N 160 -100 620 -100 {}
N 620 -100 700 -100 {}
N 620 -100 620 -20 {}
N 620 -20 620 140 {}
N 620 140 620 360 {}
N 700 -140 700 -100 {}
N 760 -20 760 10 {}
N 620 -20 760 -20 {}
N 760 70 760 120 {}
N 760 120 920 120 {}
N 920 120 1120 120 {}
N 1120 120 1300 120 {}
N 1300 120 1300 150 {}
N 920 120 920 150 {}
N 1120 120 1120 150 {}
N 1120 210 1120 240 {}
N 1120 240 1300 240 {}
N 1300 210 1300 240 {}
N 1300 240 1400 240 {}
N 760 360 760 390 {}
N 620 360 760 360 {}
N 760 450 760 500 {}
N 760 500 920 500 {}
N 920 500 1120 500 {}
N 1120 500 1300 500 {}
N 1300 500 1300 530 {}
N 920 500 920 530 {}
N 1120 500 1120 530 {}
N 1120 590 1120 620 {}
N 1120 620 1300 620 {}
N 1300 590 1300 620 {}
N 1300 620 1400 620 {}
N -800 830 -780 830 {}
N -800 830 -800 900 {}
N -800 900 -800 970 {}
N -800 970 -780 970 {}
N -740 860 -740 900 {}
N -740 900 -740 940 {}
N -540 830 -520 830 {}
N -540 830 -540 900 {}
N -540 900 -540 970 {}
N -540 970 -520 970 {}
N -480 860 -480 900 {}
N -480 900 -480 940 {}
N -860 900 -800 900 {}
N -740 900 -540 900 {}
N -240 840 -220 840 {}
N -240 840 -240 900 {}
N -240 900 -240 960 {}
N -240 960 -220 960 {}
N -180 870 -180 900 {}
N -180 900 -180 930 {}
N -180 900 20 900 {}
N 20 870 20 900 {}
N -180 990 -180 1020 {}
N 20 900 120 900 {}
N -480 900 -240 900 {}
N -800 1250 -780 1250 {}
N -800 1250 -800 1320 {}
N -800 1320 -800 1390 {}
N -800 1390 -780 1390 {}
N -740 1280 -740 1320 {}
N -740 1320 -740 1360 {}
N -540 1250 -520 1250 {}
N -540 1250 -540 1320 {}
N -540 1320 -540 1390 {}
N -540 1390 -520 1390 {}
N -480 1280 -480 1320 {}
N -480 1320 -480 1360 {}
N -860 1320 -800 1320 {}
N -740 1320 -540 1320 {}
N -240 1260 -220 1260 {}
N -240 1260 -240 1320 {}
N -240 1320 -240 1380 {}
N -240 1380 -220 1380 {}
N -180 1290 -180 1320 {}
N -180 1320 -180 1350 {}
N -180 1320 20 1320 {}
N 20 1290 20 1320 {}
N -180 1410 -180 1440 {}
N 20 1320 120 1320 {}
N -480 1320 -240 1320 {}
C {ipin.sym} 1400 240 0 1 {name=p1 lab=INP}
C {ipin.sym} -1400 240 0 0 {name=p2 lab=INN}
C {ipin.sym} -1400 620 0 0 {name=p3 lab=REFP}
C {ipin.sym} 1400 620 0 1 {name=p4 lab=REFN}
C {ipin.sym} -1500 -260 0 0 {name=p5 lab=P1EB}
C {ipin.sym} -1500 -225 0 0 {name=p6 lab=TRK}
C {ipin.sym} -1500 -190 0 0 {name=p7 lab=TRKB}
C {ipin.sym} -1500 -155 0 0 {name=p8 lab=HLD}
C {ipin.sym} -1500 -120 0 0 {name=p9 lab=LATCH}
C {opin.sym} 120 900 0 0 {name=p10 lab=Q}
C {opin.sym} 120 1320 0 0 {name=p11 lab=QB}
C {opin.sym} -1440 60 0 0 {name=p14 lab=OUTL}
C {opin.sym} -1440 95 0 0 {name=p15 lab=OUTR}
C {opin.sym} -1440 130 0 0 {name=p16 lab=GL}
C {opin.sym} -1440 165 0 0 {name=p17 lab=GR}
C {iopin.sym} -1500 -15 0 1 {name=p12 lab=VDD}
C {iopin.sym} -1500 20 0 1 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -380 -340 0 0 {name=M9 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -100 -340 0 1 {name=M7 W=2 L=0.3 body=VDD nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -100 -220 0 1 {name=M5 W=2 L=0.3 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -380 -170 0 0 {name=M11 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -140 -100 0 0 {name=M1 W=8 L=0.6 body=VSS nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -340 0 1 {name=M10 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -340 0 0 {name=M8 W=2 L=0.3 body=VDD nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 100 -220 0 0 {name=M6 W=2 L=0.3 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -170 0 1 {name=M12 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 140 -100 0 1 {name=M2 W=8 L=0.6 body=VSS nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -20 20 0 0 {name=MT W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -720 -170 0 0 {name=MTL W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 40 0 0 {name=CIL model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -940 180 0 0 {name=MH1 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1140 180 0 0 {name=MS1N W=2 L=0.15 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1320 180 2 1 {name=MS1P W=4 L=0.35 body=VDD nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 420 0 0 {name=CRL model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -940 560 0 0 {name=MH2 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1140 560 0 0 {name=MS2N W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1320 560 2 1 {name=MS2P W=2 L=0.35 body=VDD nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 720 -170 0 1 {name=MTR W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 40 0 1 {name=CIR model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 940 180 0 1 {name=MH3 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1140 180 0 1 {name=MS3N W=2 L=0.15 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1320 180 2 0 {name=MS3P W=4 L=0.35 body=VDD nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 420 0 1 {name=CRR model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 940 560 0 1 {name=MH4 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1140 560 0 1 {name=MS4N W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1320 560 2 0 {name=MS4P W=2 L=0.35 body=VDD nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -760 830 0 0 {name=MLP1 W=0.5 L=0.3 body=VDD nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -760 970 0 0 {name=MLN1 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -500 830 0 0 {name=MLP2 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -500 970 0 0 {name=MLN2 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -200 840 0 0 {name=MQP1 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 840 0 0 {name=MQP2 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -200 960 0 0 {name=MQN1 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -200 1050 0 0 {name=MQN2 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -760 1250 0 0 {name=MRP1 W=0.5 L=0.3 body=VDD nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -760 1390 0 0 {name=MRN1 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -500 1250 0 0 {name=MRP2 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -500 1390 0 0 {name=MRN2 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -200 1260 0 0 {name=MBP1 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 1260 0 0 {name=MBP2 W=1 L=0.15 body=VDD nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -200 1380 0 0 {name=MBN1 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -200 1470 0 0 {name=MBN2 W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 -260 0 0 {name=l1 sig_type=std_logic lab=LATCH}
C {vdd.sym} -360 -370 0 0 {name=l2 sig_type=std_logic lab=VDD global=false}
C {vdd.sym} -120 -370 0 0 {name=l3 sig_type=std_logic lab=VDD global=false}
C {vdd.sym} -360 -200 0 0 {name=l4 sig_type=std_logic lab=VDD global=false}
C {lab_wire.sym} -200 -290 0 0 {name=l5 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 440 -260 0 1 {name=l6 sig_type=std_logic lab=LATCH}
C {vdd.sym} 360 -370 0 0 {name=l7 sig_type=std_logic lab=VDD global=false}
C {vdd.sym} 120 -370 0 0 {name=l8 sig_type=std_logic lab=VDD global=false}
C {vdd.sym} 360 -200 0 0 {name=l9 sig_type=std_logic lab=VDD global=false}
C {lab_wire.sym} 200 -270 0 0 {name=l10 sig_type=std_logic lab=OUTR}
C {gnd.sym} 0 50 0 0 {name=l11 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} -80 20 0 0 {name=l12 sig_type=std_logic lab=LATCH}
C {vdd.sym} -700 -200 0 0 {name=l13 sig_type=std_logic lab=VDD global=false}
C {lab_pin.sym} -740 -170 0 0 {name=l14 sig_type=std_logic lab=P1EB}
C {gnd.sym} -920 210 0 0 {name=l15 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} -960 180 0 0 {name=l16 sig_type=std_logic lab=HLD}
C {lab_pin.sym} -1160 180 0 0 {name=l17 sig_type=std_logic lab=TRK}
C {lab_pin.sym} -1340 180 0 0 {name=l18 sig_type=std_logic lab=TRKB}
C {gnd.sym} -920 590 0 0 {name=l19 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} -960 560 0 0 {name=l20 sig_type=std_logic lab=HLD}
C {lab_pin.sym} -1160 560 0 0 {name=l21 sig_type=std_logic lab=TRK}
C {lab_pin.sym} -1340 560 0 0 {name=l22 sig_type=std_logic lab=TRKB}
C {lab_wire.sym} -620 140 0 0 {name=l23 sig_type=std_logic lab=GL}
C {vdd.sym} 700 -200 0 0 {name=l24 sig_type=std_logic lab=VDD global=false}
C {lab_pin.sym} 740 -170 0 1 {name=l25 sig_type=std_logic lab=P1EB}
C {gnd.sym} 920 210 0 0 {name=l26 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} 960 180 0 1 {name=l27 sig_type=std_logic lab=HLD}
C {lab_pin.sym} 1160 180 0 1 {name=l28 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 1340 180 0 1 {name=l29 sig_type=std_logic lab=TRKB}
C {gnd.sym} 920 590 0 0 {name=l30 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} 960 560 0 1 {name=l31 sig_type=std_logic lab=HLD}
C {lab_pin.sym} 1160 560 0 1 {name=l32 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 1340 560 0 1 {name=l33 sig_type=std_logic lab=TRKB}
C {lab_wire.sym} 620 140 0 0 {name=l34 sig_type=std_logic lab=GR}
C {vdd.sym} -740 800 0 0 {name=l35 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} -740 1000 0 0 {name=l36 sig_type=std_logic lab=VSS global=false}
C {vdd.sym} -480 800 0 0 {name=l37 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} -480 1000 0 0 {name=l38 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} -860 900 0 0 {name=l39 sig_type=std_logic lab=OUTL}
C {vdd.sym} -180 810 0 0 {name=l40 sig_type=std_logic lab=VDD global=false}
C {vdd.sym} 20 810 0 0 {name=l41 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} -180 1080 0 0 {name=l42 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} -20 840 0 0 {name=l43 sig_type=std_logic lab=QB}
C {lab_pin.sym} -220 1050 0 0 {name=l44 sig_type=std_logic lab=QB}
C {vdd.sym} -740 1220 0 0 {name=l45 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} -740 1420 0 0 {name=l46 sig_type=std_logic lab=VSS global=false}
C {vdd.sym} -480 1220 0 0 {name=l47 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} -480 1420 0 0 {name=l48 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} -860 1320 0 0 {name=l49 sig_type=std_logic lab=OUTR}
C {vdd.sym} -180 1230 0 0 {name=l50 sig_type=std_logic lab=VDD global=false}
C {vdd.sym} 20 1230 0 0 {name=l51 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} -180 1500 0 0 {name=l52 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} -20 1260 0 0 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} -220 1470 0 0 {name=l54 sig_type=std_logic lab=Q}
