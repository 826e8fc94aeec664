v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_sc: switched-capacitor CMFB of ota_fc. CC (fixed) from each output to CMC; CS (refresh) charged to VCM (output side) and VBREF (CMC side) in P1, joined to OUTP/OUTN and CMC in P2.} -300 -520 0 0 0.26 0.26 {}
T {Periodic steady state: V(CS) = V(CC) = VCM - VBREF, so in P2 the output CM is VCM when CMC = VBREF, the gate voltage at which the sinks of ota_fc carry their design current.} -300 -490 0 0 0.22 0.22 {}
T {CM loop gain: (2 CC + 2 CS) / (2 CC + 2 CS + C_gate(M9, M10)) x gm(sinks) x R_out. All caps cap_mim_m3_1; switches lvt, complements from local inverters.} -300 -465 0 0 0.22 0.22 {}
C {iopin.sym} -280 -400 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -280 -370 0 0 {name=p2 lab=OUTN}
C {opin.sym} -280 -340 0 0 {name=p3 lab=CMC}
C {ipin.sym} -280 -310 0 0 {name=p4 lab=VCM}
C {ipin.sym} -280 -280 0 0 {name=p5 lab=VBREF}
C {ipin.sym} -280 -250 0 0 {name=p6 lab=P1}
C {ipin.sym} -280 -220 0 0 {name=p7 lab=P2}
C {iopin.sym} -280 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -280 -160 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MN1P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=AP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VCM}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {MN1P: W=0.42 L=0.15 nf=1. S1 (P1) of CSP to VCM, switch NMOS, lvt at least size: R_on estimated under 10 kOhm at mid-rail even at slow_cold, tau 0.3 ns on 25 fF against 37 ns of phase; least charge injection} -20 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -300 0 0 {name=MP1P W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l5 lab=VCM}
C {lab_pin.sym} 500 -300 0 0 {name=l6 lab=P1B}
C {lab_pin.sym} 540 -270 0 1 {name=l7 lab=AP}
C {lab_pin.sym} 540 -300 0 1 {name=l8 lab=VDD}
T {MP1P: W=0.84 L=0.35 nf=1. S1 (P1), switch PMOS, lvt at its least L: with the NMOS it leaves no dead band over 0.45..1.35 V; 2x NMOS width for hole mobility} 500 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -300 0 0 {name=MN2P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l9 lab=AP}
C {lab_pin.sym} 1020 -300 0 0 {name=l10 lab=P2}
C {lab_pin.sym} 1060 -270 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 1060 -300 0 1 {name=l12 lab=VSS}
T {MN2P: W=0.42 L=0.15 nf=1. S2 (P2) of CSP to OUTP, switch NMOS, lvt at least size: R_on estimated under 10 kOhm at mid-rail even at slow_cold, tau 0.3 ns on 25 fF against 37 ns of phase; least charge injection} 1020 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -300 0 0 {name=MP2P W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 1540 -300 0 0 {name=l14 lab=P2B}
C {lab_pin.sym} 1580 -270 0 1 {name=l15 lab=AP}
C {lab_pin.sym} 1580 -300 0 1 {name=l16 lab=VDD}
T {MP2P: W=0.84 L=0.35 nf=1. S2 (P2), switch PMOS, lvt at its least L: with the NMOS it leaves no dead band over 0.45..1.35 V; 2x NMOS width for hole mobility} 1540 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN3P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=BP}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=P1}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=VBREF}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
T {MN3P: W=0.42 L=0.15 nf=1. S3 (P1) of CSP to VBREF, single lvt NMOS: this plate only sees VBREF or CMC (about 0.7 V), where an NMOS alone has 0.4 V or more of overdrive at slow_cold; least size for least injection onto CMC} -20 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MN4P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l21 lab=BP}
C {lab_pin.sym} 500 0 0 0 {name=l22 lab=P2}
C {lab_pin.sym} 540 30 0 1 {name=l23 lab=CMC}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=VSS}
T {MN4P: W=0.42 L=0.15 nf=1. S4 (P2) of CSP to CMC, single lvt NMOS: this plate only sees VBREF or CMC (about 0.7 V), where an NMOS alone has 0.4 V or more of overdrive at slow_cold; least size for least injection onto CMC} 500 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CCP model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l25 lab=CMC}
C {lab_pin.sym} 1040 30 0 1 {name=l26 lab=OUTP}
T {CCP: 3.35 x 3.35 um. fixed cap from the output to CMC, about 25 fF: senses the output CM all the time; with CS, 50 fF a side = C_u/3, the row's limit; top plate (capm) on CMC, the bottom plate's substrate C on the driven output} 1020 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CSP model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l27 lab=BP}
C {lab_pin.sym} 1560 30 0 1 {name=l28 lab=AP}
T {CSP: 3.35 x 3.35 um. refresh cap, about 25 fF (= CC): charged to VCM - VBREF in P1, put across output and CMC in P2; CC = CS halves the CM error each conversion; bottom plate on the output side} 1540 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=AN}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=P1}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=VCM}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=VSS}
T {MN1N: W=0.42 L=0.15 nf=1. S1 (P1) of CSN to VCM, as MN1P} -20 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 300 0 0 {name=MP1N W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l33 lab=VCM}
C {lab_pin.sym} 500 300 0 0 {name=l34 lab=P1B}
C {lab_pin.sym} 540 330 0 1 {name=l35 lab=AN}
C {lab_pin.sym} 540 300 0 1 {name=l36 lab=VDD}
T {MP1N: W=0.84 L=0.35 nf=1. S1 (P1), as MP1P} 500 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 300 0 0 {name=MN2N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l37 lab=AN}
C {lab_pin.sym} 1020 300 0 0 {name=l38 lab=P2}
C {lab_pin.sym} 1060 330 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 1060 300 0 1 {name=l40 lab=VSS}
T {MN2N: W=0.42 L=0.15 nf=1. S2 (P2) of CSN to OUTN, as MN2P} 1020 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 300 0 0 {name=MP2N W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 1540 300 0 0 {name=l42 lab=P2B}
C {lab_pin.sym} 1580 330 0 1 {name=l43 lab=AN}
C {lab_pin.sym} 1580 300 0 1 {name=l44 lab=VDD}
T {MP2N: W=0.84 L=0.35 nf=1. S2 (P2), as MP2P} 1540 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN3N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=BN}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=P1}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=VBREF}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=VSS}
T {MN3N: W=0.42 L=0.15 nf=1. S3 (P1) of CSN to VBREF, as MN3P} -20 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 600 0 0 {name=MN4N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l49 lab=BN}
C {lab_pin.sym} 500 600 0 0 {name=l50 lab=P2}
C {lab_pin.sym} 540 630 0 1 {name=l51 lab=CMC}
C {lab_pin.sym} 540 600 0 1 {name=l52 lab=VSS}
T {MN4N: W=0.42 L=0.15 nf=1. S4 (P2) of CSN to CMC, as MN4P} 500 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 600 0 0 {name=CCN model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 1 {name=l53 lab=CMC}
C {lab_pin.sym} 1040 630 0 1 {name=l54 lab=OUTN}
T {CCN: 3.35 x 3.35 um. as CCP, on OUTN} 1020 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 600 0 0 {name=CSN model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 1 {name=l55 lab=BN}
C {lab_pin.sym} 1560 630 0 1 {name=l56 lab=AN}
T {CSN: 3.35 x 3.35 um. as CSP, on the OUTN side} 1540 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MI1P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=P1}
C {lab_pin.sym} 20 930 0 1 {name=l59 lab=P1B}
C {lab_pin.sym} 20 900 0 1 {name=l60 lab=VDD}
T {MI1P: W=0.84 L=0.15 nf=1. local inverter P1 -> P1B for the S1 PMOS gates; drives about 2 fF of gate in tens of ps} -20 945 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l61 lab=P1B}
C {lab_pin.sym} 500 900 0 0 {name=l62 lab=P1}
C {lab_pin.sym} 540 930 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 540 900 0 1 {name=l64 lab=VSS}
T {MI1N: W=0.42 L=0.15 nf=1. local inverter P1 -> P1B, NMOS half} 500 945 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 900 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1020 900 0 0 {name=l66 lab=P2}
C {lab_pin.sym} 1060 930 0 1 {name=l67 lab=P2B}
C {lab_pin.sym} 1060 900 0 1 {name=l68 lab=VDD}
T {MI2P: W=0.84 L=0.15 nf=1. local inverter P2 -> P2B for the S2 PMOS gates} 1020 945 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l69 lab=P2B}
C {lab_pin.sym} 1540 900 0 0 {name=l70 lab=P2}
C {lab_pin.sym} 1580 930 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1580 900 0 1 {name=l72 lab=VSS}
T {MI2N: W=0.42 L=0.15 nf=1. local inverter P2 -> P2B, NMOS half} 1540 945 0 0 0.16 0.16 {}
