v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt, least l: 0.71 kohm with mp} 240 100 0 0 0.2 0.2 {}
T {at 0.9 v, slow_cold} 240 120 0 0 0.2 0.2 {}
T {lvt, 2x nmos w for holes:} 500 100 0 0 0.2 0.2 {}
T {0.32 kohm at 1.3 v} 500 120 0 0 0.2 0.2 {}
T {one control line a switch;} 420 300 0 0 0.2 0.2 {}
T {mp gate (60 ff) in 0.1 ns} 420 320 0 0 0.2 0.2 {}
N 160 -60 320 -60 {}
N 320 -60 320 -30 {}
N 320 -60 580 -60 {}
N 580 -60 580 -30 {}
N 320 30 320 60 {}
N 320 60 580 60 {}
N 580 30 580 60 {}
N 580 60 720 60 {}
N 100 0 220 0 {}
N 220 0 280 0 {}
N 220 0 220 220 {}
N 220 220 280 220 {}
N 220 220 220 340 {}
N 220 340 280 340 {}
N 320 250 320 280 {}
N 320 280 320 310 {}
N 320 280 400 280 {}
C {iopin.sym} 160 -60 0 1 {name=p1 lab=A}
C {iopin.sym} 720 60 0 0 {name=p2 lab=B}
C {ipin.sym} 100 0 0 0 {name=p3 lab=EN}
C {iopin.sym} 100 420 0 1 {name=p4 lab=VDD}
C {iopin.sym} 100 450 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 0 0 0 {name=MN W=10 L=0.15 body=VSS nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 560 0 0 0 {name=MP W=20 L=0.35 body=VDD nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 220 0 0 {name=MPI W=2 L=0.15 body=VDD nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 300 340 0 0 {name=MNI W=1 L=0.15 body=VSS nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 280 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 0 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {vdd.sym} 320 190 0 0 {name=l3 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 320 370 0 0 {name=l4 sig_type=std_logic lab=VSS global=false}
