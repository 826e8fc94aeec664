v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_sc: set A senses while P2 is low, set B while P1 is low; each is refreshed in the other phase, so the loop is closed in every tick} -300 -560 0 0 0.3 0.3 {}
C {iopin.sym} -280 -400 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -280 -370 0 0 {name=p2 lab=OUTN}
C {opin.sym} -280 -340 0 0 {name=p3 lab=CMC}
C {ipin.sym} -280 -310 0 0 {name=p4 lab=VCM}
C {ipin.sym} -280 -280 0 0 {name=p5 lab=VBREF}
C {ipin.sym} -280 -250 0 0 {name=p6 lab=P1}
C {ipin.sym} -280 -220 0 0 {name=p7 lab=P2}
C {iopin.sym} -280 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -280 -160 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MN1AP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=AAP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=P2}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VCM}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {output plate to VCM in refresh; lvt, least size for least injection} -20 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -300 0 0 {name=MP1AP W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l5 lab=VCM}
C {lab_pin.sym} 500 -300 0 0 {name=l6 lab=P2B}
C {lab_pin.sym} 540 -270 0 1 {name=l7 lab=AAP}
C {lab_pin.sym} 540 -300 0 1 {name=l8 lab=VDD}
T {pmos half, 2x width for hole mobility} 500 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -300 0 0 {name=MN2AP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l9 lab=AAP}
C {lab_pin.sym} 1020 -300 0 0 {name=l10 lab=P2B}
C {lab_pin.sym} 1060 -270 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 1060 -300 0 1 {name=l12 lab=VSS}
T {output plate to OUTP while sensing} 1020 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -300 0 0 {name=MP2AP W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l13 lab=OUTP}
C {lab_pin.sym} 1540 -300 0 0 {name=l14 lab=P2}
C {lab_pin.sym} 1580 -270 0 1 {name=l15 lab=AAP}
C {lab_pin.sym} 1580 -300 0 1 {name=l16 lab=VDD}
T {pmos half} 1540 -255 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN3AP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=BAP}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=P2}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=VBREF}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VSS}
T {cmc plate to VBREF in refresh; sits near 0.7 V, nmos alone} -20 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MN4AP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l21 lab=BAP}
C {lab_pin.sym} 500 0 0 0 {name=l22 lab=P2B}
C {lab_pin.sym} 540 30 0 1 {name=l23 lab=CMC}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=VSS}
T {cmc plate to CMC while sensing} 500 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CAP model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l25 lab=BAP}
C {lab_pin.sym} 1040 30 0 1 {name=l26 lab=AAP}
T {25 fF; two a side = C_u/3} 1020 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MN1BP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l27 lab=ABP}
C {lab_pin.sym} 1540 0 0 0 {name=l28 lab=P1}
C {lab_pin.sym} 1580 30 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 1580 0 0 1 {name=l30 lab=VSS}
T {output plate to VCM in refresh; lvt, least size for least injection} 1540 45 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP1BP W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=VCM}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=P1B}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=ABP}
C {lab_pin.sym} 20 300 0 1 {name=l34 lab=VDD}
T {pmos half, 2x width for hole mobility} -20 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 300 0 0 {name=MN2BP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l35 lab=ABP}
C {lab_pin.sym} 500 300 0 0 {name=l36 lab=P1B}
C {lab_pin.sym} 540 330 0 1 {name=l37 lab=OUTP}
C {lab_pin.sym} 540 300 0 1 {name=l38 lab=VSS}
T {output plate to OUTP while sensing} 500 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 300 0 0 {name=MP2BP W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l39 lab=OUTP}
C {lab_pin.sym} 1020 300 0 0 {name=l40 lab=P1}
C {lab_pin.sym} 1060 330 0 1 {name=l41 lab=ABP}
C {lab_pin.sym} 1060 300 0 1 {name=l42 lab=VDD}
T {pmos half} 1020 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 300 0 0 {name=MN3BP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l43 lab=BBP}
C {lab_pin.sym} 1540 300 0 0 {name=l44 lab=P1}
C {lab_pin.sym} 1580 330 0 1 {name=l45 lab=VBREF}
C {lab_pin.sym} 1580 300 0 1 {name=l46 lab=VSS}
T {cmc plate to VBREF in refresh; sits near 0.7 V, nmos alone} 1540 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN4BP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=BBP}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=P1B}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=CMC}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=VSS}
T {cmc plate to CMC while sensing} -20 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=CBP model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l51 lab=BBP}
C {lab_pin.sym} 520 630 0 1 {name=l52 lab=ABP}
T {25 fF; two a side = C_u/3} 500 645 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MN1AN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l53 lab=AAN}
C {lab_pin.sym} 1020 600 0 0 {name=l54 lab=P2}
C {lab_pin.sym} 1060 630 0 1 {name=l55 lab=VCM}
C {lab_pin.sym} 1060 600 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 600 0 0 {name=MP1AN W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l57 lab=VCM}
C {lab_pin.sym} 1540 600 0 0 {name=l58 lab=P2B}
C {lab_pin.sym} 1580 630 0 1 {name=l59 lab=AAN}
C {lab_pin.sym} 1580 600 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MN2AN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=AAN}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=P2B}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=OUTN}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 900 0 0 {name=MP2AN W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 500 900 0 0 {name=l66 lab=P2}
C {lab_pin.sym} 540 930 0 1 {name=l67 lab=AAN}
C {lab_pin.sym} 540 900 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 900 0 0 {name=MN3AN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l69 lab=BAN}
C {lab_pin.sym} 1020 900 0 0 {name=l70 lab=P2}
C {lab_pin.sym} 1060 930 0 1 {name=l71 lab=VBREF}
C {lab_pin.sym} 1060 900 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 900 0 0 {name=MN4AN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l73 lab=BAN}
C {lab_pin.sym} 1540 900 0 0 {name=l74 lab=P2B}
C {lab_pin.sym} 1580 930 0 1 {name=l75 lab=CMC}
C {lab_pin.sym} 1580 900 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CAN model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l77 lab=BAN}
C {lab_pin.sym} 0 1230 0 1 {name=l78 lab=AAN}
T {25 fF; two a side = C_u/3} -20 1245 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1200 0 0 {name=MN1BN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l79 lab=ABN}
C {lab_pin.sym} 500 1200 0 0 {name=l80 lab=P1}
C {lab_pin.sym} 540 1230 0 1 {name=l81 lab=VCM}
C {lab_pin.sym} 540 1200 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1200 0 0 {name=MP1BN W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l83 lab=VCM}
C {lab_pin.sym} 1020 1200 0 0 {name=l84 lab=P1B}
C {lab_pin.sym} 1060 1230 0 1 {name=l85 lab=ABN}
C {lab_pin.sym} 1060 1200 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1200 0 0 {name=MN2BN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l87 lab=ABN}
C {lab_pin.sym} 1540 1200 0 0 {name=l88 lab=P1B}
C {lab_pin.sym} 1580 1230 0 1 {name=l89 lab=OUTN}
C {lab_pin.sym} 1580 1200 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MP2BN W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l91 lab=OUTN}
C {lab_pin.sym} -20 1500 0 0 {name=l92 lab=P1}
C {lab_pin.sym} 20 1530 0 1 {name=l93 lab=ABN}
C {lab_pin.sym} 20 1500 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1500 0 0 {name=MN3BN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l95 lab=BBN}
C {lab_pin.sym} 500 1500 0 0 {name=l96 lab=P1}
C {lab_pin.sym} 540 1530 0 1 {name=l97 lab=VBREF}
C {lab_pin.sym} 540 1500 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1500 0 0 {name=MN4BN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l99 lab=BBN}
C {lab_pin.sym} 1020 1500 0 0 {name=l100 lab=P1B}
C {lab_pin.sym} 1060 1530 0 1 {name=l101 lab=CMC}
C {lab_pin.sym} 1060 1500 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1500 0 0 {name=CBN model=cap_mim_m3_1 W=3.35 L=3.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1470 0 1 {name=l103 lab=BBN}
C {lab_pin.sym} 1560 1530 0 1 {name=l104 lab=ABN}
T {25 fF; two a side = C_u/3} 1540 1545 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MI1P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l106 lab=P1}
C {lab_pin.sym} 20 1830 0 1 {name=l107 lab=P1B}
C {lab_pin.sym} 20 1800 0 1 {name=l108 lab=VDD}
T {local inverter P1 -> P1B} -20 1845 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l109 lab=P1B}
C {lab_pin.sym} 500 1800 0 0 {name=l110 lab=P1}
C {lab_pin.sym} 540 1830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 540 1800 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1020 1800 0 0 {name=l114 lab=P2}
C {lab_pin.sym} 1060 1830 0 1 {name=l115 lab=P2B}
C {lab_pin.sym} 1060 1800 0 1 {name=l116 lab=VDD}
T {local inverter P2 -> P2B} 1020 1845 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1800 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l117 lab=P2B}
C {lab_pin.sym} 1540 1800 0 0 {name=l118 lab=P2}
C {lab_pin.sym} 1580 1830 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1580 1800 0 1 {name=l120 lab=VSS}
