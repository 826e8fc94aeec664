v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw3: three-level bottom-plate switch of one MCS segment: BP to VH, VM or VL while SELH, SELM or SELL is high (one at a time, P2 only).} -260 -330 0 0 0.3 0.3 {}
T {p-side instances take VH = VRP, VL = VRN; n-side instances take VH = VRN, VL = VRP, so every gate sees 0.5..1.3 V. VM = VCM (V_Y = V_CM).} -260 -300 0 0 0.25 0.25 {}
T {Transmission gates with local inverters: the N and P gate edges are opposite, so the control edges couple little net charge.} -260 -275 0 0 0.25 0.25 {}
C {iopin.sym} -240 -200 0 0 {name=p1 lab=BP}
C {ipin.sym} -240 -170 0 0 {name=p2 lab=SELH}
C {ipin.sym} -240 -140 0 0 {name=p3 lab=SELM}
C {ipin.sym} -240 -110 0 0 {name=p4 lab=SELL}
C {iopin.sym} -240 -80 0 0 {name=p5 lab=VH}
C {iopin.sym} -240 -50 0 0 {name=p6 lab=VM}
C {iopin.sym} -240 -20 0 0 {name=p7 lab=VL}
C {iopin.sym} -240 10 0 0 {name=p8 lab=VDD}
C {iopin.sym} -240 40 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNH W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lH1 lab=BP}
C {lab_pin.sym} -20 0 0 0 {name=lH2 lab=SELH}
C {lab_pin.sym} 20 30 0 0 {name=lH3 lab=VH}
C {lab_pin.sym} 20 0 0 0 {name=lH4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 0 0 0 {name=MPH W=10 L=0.35 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=lH5 lab=BP}
C {lab_pin.sym} 100 0 0 0 {name=lH6 lab=SELH_B}
C {lab_pin.sym} 140 30 0 0 {name=lH7 lab=VH}
C {lab_pin.sym} 140 0 0 0 {name=lH8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=MPIH W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -90 0 0 {name=lH9 lab=VDD}
C {lab_pin.sym} 220 -60 0 0 {name=lH10 lab=SELH}
C {lab_pin.sym} 260 -30 0 0 {name=lH11 lab=SELH_B}
C {lab_pin.sym} 260 -60 0 0 {name=lH12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=MNIH W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=lH13 lab=SELH_B}
C {lab_pin.sym} 220 60 0 0 {name=lH14 lab=SELH}
C {lab_pin.sym} 260 90 0 0 {name=lH15 lab=VSS}
C {lab_pin.sym} 260 60 0 0 {name=lH16 lab=VSS}
T {MNH/MPH LVT 5/0.15 and 10/0.35: VH is 1.3 or 0.5 V (never mid-rail), 0.64 kOhm worst at slow_cold; half the VM gate, half its charge} -20 110 0 0 0.2 0.2 {}
T {inverter 2/1 um: PMOS gate in about 0.1 ns} 220 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MNM W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=lM1 lab=BP}
C {lab_pin.sym} 380 0 0 0 {name=lM2 lab=SELM}
C {lab_pin.sym} 420 30 0 0 {name=lM3 lab=VM}
C {lab_pin.sym} 420 0 0 0 {name=lM4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MPM W=20 L=0.35 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=lM5 lab=BP}
C {lab_pin.sym} 500 0 0 0 {name=lM6 lab=SELM_B}
C {lab_pin.sym} 540 30 0 0 {name=lM7 lab=VM}
C {lab_pin.sym} 540 0 0 0 {name=lM8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -60 0 0 {name=MPIM W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -90 0 0 {name=lM9 lab=VDD}
C {lab_pin.sym} 620 -60 0 0 {name=lM10 lab=SELM}
C {lab_pin.sym} 660 -30 0 0 {name=lM11 lab=SELM_B}
C {lab_pin.sym} 660 -60 0 0 {name=lM12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=MNIM W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=lM13 lab=SELM_B}
C {lab_pin.sym} 620 60 0 0 {name=lM14 lab=SELM}
C {lab_pin.sym} 660 90 0 0 {name=lM15 lab=VSS}
C {lab_pin.sym} 660 60 0 0 {name=lM16 lab=VSS}
T {MNM/MPM LVT 10/0.15 and 20/0.35: VM = 0.9 V is the TG's weakest point, 0.71 kOhm at slow_cold (budget 1 kOhm)} 380 110 0 0 0.2 0.2 {}
T {inverter 2/1 um: PMOS gate in about 0.1 ns} 620 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNL W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=lL1 lab=BP}
C {lab_pin.sym} 780 0 0 0 {name=lL2 lab=SELL}
C {lab_pin.sym} 820 30 0 0 {name=lL3 lab=VL}
C {lab_pin.sym} 820 0 0 0 {name=lL4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 0 0 0 {name=MPL W=10 L=0.35 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -30 0 0 {name=lL5 lab=BP}
C {lab_pin.sym} 900 0 0 0 {name=lL6 lab=SELL_B}
C {lab_pin.sym} 940 30 0 0 {name=lL7 lab=VL}
C {lab_pin.sym} 940 0 0 0 {name=lL8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -60 0 0 {name=MPIL W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -90 0 0 {name=lL9 lab=VDD}
C {lab_pin.sym} 1020 -60 0 0 {name=lL10 lab=SELL}
C {lab_pin.sym} 1060 -30 0 0 {name=lL11 lab=SELL_B}
C {lab_pin.sym} 1060 -60 0 0 {name=lL12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=MNIL W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=lL13 lab=SELL_B}
C {lab_pin.sym} 1020 60 0 0 {name=lL14 lab=SELL}
C {lab_pin.sym} 1060 90 0 0 {name=lL15 lab=VSS}
C {lab_pin.sym} 1060 60 0 0 {name=lL16 lab=VSS}
T {MNL/MPL LVT 5/0.15 and 10/0.35: as the VH gate, VL is 0.5 or 1.3 V} 780 110 0 0 0.2 0.2 {}
T {inverter 2/1 um: PMOS gate in about 0.1 ns} 1020 130 0 0 0.2 0.2 {}
