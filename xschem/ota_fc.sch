v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fold source 300 uA, 1.2 times the tail} -940 -475 0 0 0.2 0.2 {}
T {L 2 um for r_o at 0.25 V of V_DS} -940 -455 0 0 0.2 0.2 {}
T {PMOS cascode 175 uA, V_dsat 0.1 V} -940 -355 0 0 0.2 0.2 {}
T {for swing, current density of MPRC} -940 -335 0 0 0.2 0.2 {}
T {NMOS cascode 175 uA at the} -940 -235 0 0 0.2 0.2 {}
T {current density of MNSC} -940 -215 0 0 0.2 0.2 {}
T {fixed sink 155 uA from VBN} -940 -55 0 0 0.2 0.2 {}
T {CMFB sink 20 uA as MNS, L 0.5 um} -470 40 0 0 0.2 0.2 {}
T {to keep the load on CMC light} -470 60 0 0 0.2 0.2 {}
T {gate at VDD keeps the g_ds of M1} -150 -355 0 0 0.2 0.2 {}
T {off the fold node} -150 -335 0 0 0.2 0.2 {}
T {g_m 2.3 mS, sized for a 50 MHz} -150 -215 0 0 0.2 0.2 {}
T {loop UGF target at slow_hot} -150 -195 0 0 0.2 0.2 {}
T {tail 250 uA,} 100 -65 0 0 0.2 0.2 {}
T {12.5 times MNT} 100 -45 0 0 0.2 0.2 {}
N -540 -520 -540 -490 {}
N -540 -430 -540 -400 {}
N -540 -400 -540 -370 {}
N -540 -400 -240 -400 {}
N -240 -400 -240 -370 {}
N -240 -310 -240 -230 {}
N -240 -170 -240 -140 {}
N -240 -140 0 -140 {}
N -540 -310 -540 -280 {}
N -540 -280 -540 -250 {}
N -720 -280 -540 -280 {}
N -540 -190 -540 -110 {}
N -540 -110 -540 -70 {}
N -540 -110 -320 -110 {}
N -320 -110 -320 -70 {}
N -540 -10 -540 20 {}
N -540 20 -320 20 {}
N -320 20 0 20 {}
N -320 -10 -320 20 {}
N -320 -340 -280 -340 {}
N 540 -520 540 -490 {}
N 540 -430 540 -400 {}
N 540 -400 540 -370 {}
N 240 -400 540 -400 {}
N 240 -400 240 -370 {}
N 240 -310 240 -230 {}
N 240 -170 240 -140 {}
N 0 -140 240 -140 {}
N 540 -310 540 -280 {}
N 540 -280 540 -250 {}
N 540 -280 720 -280 {}
N 540 -190 540 -110 {}
N 540 -110 540 -70 {}
N 320 -110 540 -110 {}
N 320 -110 320 -70 {}
N 540 -10 540 20 {}
N 0 20 320 20 {}
N 320 20 540 20 {}
N 320 -10 320 20 {}
N 280 -340 320 -340 {}
N 0 -140 0 -70 {}
N 0 -10 0 20 {}
N -540 -520 0 -520 {}
N 0 -520 540 -520 {}
N -340 -200 -280 -200 {}
N 280 -200 340 -200 {}
N -400 -40 -360 -40 {}
N 360 -40 400 -40 {}
N -640 -460 -580 -460 {}
N 580 -460 640 -460 {}
N -640 -340 -580 -340 {}
N 580 -340 640 -340 {}
N -640 -220 -580 -220 {}
N 580 -220 640 -220 {}
N -640 -40 -580 -40 {}
N 580 -40 640 -40 {}
N -80 -40 -40 -40 {}
C {ipin.sym} -340 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} 340 -200 0 1 {name=p2 lab=INN}
C {opin.sym} 720 -280 0 0 {name=p3 lab=OUTP}
C {opin.sym} -720 -280 0 1 {name=p4 lab=OUTN}
C {ipin.sym} -900 -580 0 0 {name=p5 lab=CMC}
C {ipin.sym} -640 -460 0 0 {name=p6 lab=VBP}
C {ipin.sym} -640 -340 0 0 {name=p7 lab=VBPC}
C {ipin.sym} -640 -220 0 0 {name=p8 lab=VBNC}
C {ipin.sym} -640 -40 0 0 {name=p9 lab=VBN}
C {iopin.sym} -900 -640 0 1 {name=p10 lab=VDD}
C {iopin.sym} -900 -610 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -560 -460 0 0 {name=M3 W=900 L=2 body=VDD nf=30 mult=3 ad=130.5 as=139.2 pd=908.7 ps=969.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -560 -340 0 0 {name=M5 W=550 L=0.5 body=VDD nf=44 mult=1 ad=79.75 as=83.375 pd=562.76 ps=588.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -560 -220 0 0 {name=M7 W=210 L=1 body=VSS nf=35 mult=1 ad=31.32 as=31.32 pd=226.44 ps=226.44 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -560 -40 0 0 {name=M9A W=310 L=2 body=VSS nf=62 mult=1 ad=44.95 as=46.4 pd=327.98 ps=338.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -340 -40 0 0 {name=M9 W=9 L=0.5 body=VSS nf=2 mult=1 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -260 -340 0 0 {name=M1C W=18 L=0.25 body=VSS nf=2 mult=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -260 -200 0 0 {name=M1 W=80 L=0.5 body=VSS nf=10 mult=1 ad=11.6 as=13.92 pd=82.9 ps=99.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -460 0 1 {name=M4 W=900 L=2 body=VDD nf=30 mult=3 ad=130.5 as=139.2 pd=908.7 ps=969.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -340 0 1 {name=M6 W=550 L=0.5 body=VDD nf=44 mult=1 ad=79.75 as=83.375 pd=562.76 ps=588.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 560 -220 0 1 {name=M8 W=210 L=1 body=VSS nf=35 mult=1 ad=31.32 as=31.32 pd=226.44 ps=226.44 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 560 -40 0 1 {name=M10A W=310 L=2 body=VSS nf=62 mult=1 ad=44.95 as=46.4 pd=327.98 ps=338.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 -40 0 1 {name=M10 W=9 L=0.5 body=VSS nf=2 mult=1 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 260 -340 0 1 {name=M2C W=18 L=0.25 body=VSS nf=2 mult=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 260 -200 0 1 {name=M2 W=80 L=0.5 body=VSS nf=10 mult=1 ad=11.6 as=13.92 pd=82.9 ps=99.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -40 0 0 {name=MT W=500 L=2 body=VSS nf=100 mult=1 ad=72.5 as=73.95 pd=529.0 ps=539.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -340 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -340 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {vdd.sym} 0 -520 0 0 {name=l3 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 0 20 0 0 {name=l4 sig_type=std_logic lab=VSS global=false}
C {lab_pin.sym} -400 -40 0 0 {name=l5 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 400 -40 0 1 {name=l6 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 640 -460 0 1 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 640 -340 0 1 {name=l8 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 640 -220 0 1 {name=l9 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 640 -40 0 1 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -80 -40 0 0 {name=l11 sig_type=std_logic lab=VBN}
