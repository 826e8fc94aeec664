v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias diode, 20 ua} -60 150 0 0 0.2 0.2 {}
T {mb1 mirrors mb0 into mpr;} 200 150 0 0 0.2 0.2 {}
T {mpr 6 fingers as m3; mprc at} 200 170 0 0 0.2 0.2 {}
T {the density of m5, so pr sits} 200 190 0 0 0.2 0.2 {}
T {at the fold node} 200 210 0 0 0.2 0.2 {}
T {vbpc diode: leaves m3} 460 150 0 0 0.2 0.2 {}
T {0.22 v (tt) to 0.25 v} 460 170 0 0 0.2 0.2 {}
T {(slow_hot)} 460 190 0 0 0.2 0.2 {}
T {mpa, mpac copy mpr, mprc;} 720 150 0 0 0.2 0.2 {}
T {vbnc diode: the sinks} 720 170 0 0 0.2 0.2 {}
T {keep 0.23 to 0.27 v} 720 190 0 0 0.2 0.2 {}
T {tail reference: mnt 8} 980 150 0 0 0.2 0.2 {}
T {fingers as mt and m9a;} 980 170 0 0 0.2 0.2 {}
T {mntc half the density} 980 190 0 0 0.2 0.2 {}
T {of m7, so mnt sits at} 980 210 0 0 0.2 0.2 {}
T {the tail vds} 980 230 0 0 0.2 0.2 {}
T {vbref: the cmc level for} 1240 150 0 0 0.2 0.2 {}
T {20 ua in m9; mnsc at the} 1240 170 0 0 0.2 0.2 {}
T {density of m7} 1240 190 0 0 0.2 0.2 {}
N 20 -150 20 10 {}
N 20 10 20 30 {}
N -20 10 -20 60 {}
N -20 10 20 10 {}
N 280 -310 280 -250 {}
N 280 -190 280 -150 {}
N 280 -150 280 30 {}
N 20 10 200 10 {}
N 200 10 200 60 {}
N 200 60 240 60 {}
N 540 -310 540 -290 {}
N 540 -290 540 -150 {}
N 540 -150 540 30 {}
N 500 -340 500 -290 {}
N 500 -290 540 -290 {}
N 800 -310 800 -250 {}
N 800 -190 800 -150 {}
N 800 -150 800 10 {}
N 800 10 800 30 {}
N 760 10 760 60 {}
N 760 10 800 10 {}
N 1060 -310 1060 -250 {}
N 1060 -190 1060 -150 {}
N 1060 -150 1060 -90 {}
N 1060 -30 1060 30 {}
N 1320 -310 1320 -250 {}
N 1320 -190 1320 -150 {}
N 1320 -150 1320 -90 {}
N 1320 -30 1320 30 {}
N 280 -150 340 -150 {}
N 540 -150 600 -150 {}
N 800 -150 860 -150 {}
N 1060 -150 1120 -150 {}
N 1320 -150 1380 -150 {}
N 280 -400 280 -370 {}
N 540 -400 540 -370 {}
N 800 -400 800 -370 {}
N 1060 -400 1060 -370 {}
N 1320 -400 1320 -370 {}
N 280 -400 540 -400 {}
N 540 -400 800 -400 {}
N 800 -400 1060 -400 {}
N 1060 -400 1320 -400 {}
N 20 90 20 120 {}
N 280 90 280 120 {}
N 540 90 540 120 {}
N 800 90 800 120 {}
N 1060 90 1060 120 {}
N 1320 90 1320 120 {}
N 20 120 280 120 {}
N 280 120 540 120 {}
N 540 120 660 120 {}
N 660 120 800 120 {}
N 800 120 1060 120 {}
N 1060 120 1320 120 {}
C {iopin.sym} 20 -150 0 1 {name=p1 lab=IBIAS}
C {opin.sym} 340 -150 0 0 {name=p2 lab=VBP}
C {opin.sym} 600 -150 0 0 {name=p3 lab=VBPC}
C {opin.sym} 860 -150 0 0 {name=p4 lab=VBNC}
C {opin.sym} 1120 -150 0 0 {name=p5 lab=VBN}
C {opin.sym} 1380 -150 0 0 {name=p6 lab=VBREF}
C {iopin.sym} -200 -400 0 1 {name=p7 lab=VDD}
C {iopin.sym} -200 -370 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 0 60 0 0 {name=MB0 W=10 L=1 body=VSS nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 260 -340 0 0 {name=MPR W=180 L=2 body=VDD nf=6 mult=1 ad=26.1 as=34.8 pd=181.74 ps=242.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 260 -220 0 0 {name=MPRC W=62.5 L=0.5 body=VDD nf=5 mult=1 ad=10.875 as=10.875 pd=76.74 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 60 0 0 {name=MB1 W=10 L=1 body=VSS nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -340 0 0 {name=MPB W=7 L=1 body=VDD nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 520 60 0 0 {name=MB2 W=10 L=1 body=VSS nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -340 0 0 {name=MPA W=180 L=2 body=VDD nf=6 mult=1 ad=26.1 as=34.8 pd=181.74 ps=242.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 780 -220 0 0 {name=MPAC W=62.5 L=0.5 body=VDD nf=5 mult=1 ad=10.875 as=10.875 pd=76.74 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 780 60 0 0 {name=MNB W=2 L=1.5 body=VSS nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 -340 0 0 {name=MPT W=180 L=2 body=VDD nf=6 mult=1 ad=26.1 as=34.8 pd=181.74 ps=242.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 -220 0 0 {name=MPTC W=62.5 L=0.5 body=VDD nf=5 mult=1 ad=10.875 as=10.875 pd=76.74 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 -60 0 0 {name=MNTC W=48 L=1 body=VSS nf=8 mult=1 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 60 0 0 {name=MNT W=40 L=2 body=VSS nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -340 0 0 {name=MPS W=180 L=2 body=VDD nf=6 mult=1 ad=26.1 as=34.8 pd=181.74 ps=242.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -220 0 0 {name=MPSC W=62.5 L=0.5 body=VDD nf=5 mult=1 ad=10.875 as=10.875 pd=76.74 ps=76.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -60 0 0 {name=MNSC W=24 L=1 body=VSS nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 60 0 0 {name=MNS W=9 L=0.5 body=VSS nf=2 mult=1 ad=1.305 as=2.61 pd=9.58 ps=19.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -340 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 -220 0 0 {name=l2 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 500 60 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 760 -340 0 0 {name=l4 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 760 -220 0 0 {name=l5 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1020 -340 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 -220 0 0 {name=l7 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1020 -60 0 0 {name=l8 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1020 60 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 -340 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1280 -220 0 0 {name=l11 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1280 -60 0 0 {name=l12 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1280 60 0 0 {name=l13 sig_type=std_logic lab=VBREF}
C {vdd.sym} 800 -400 0 0 {name=l14 sig_type=std_logic lab=VDD global=false}
C {gnd.sym} 660 120 0 0 {name=l15 sig_type=std_logic lab=VSS global=false}
