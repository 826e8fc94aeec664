.subckt nextstage_load OUTP OUTN VCM TRK TOP VDD VSS
* bottom-plate sampling gates of the next stage, one a unit
xtgp1 OUTP bp1 TRK VDD VSS tgate
xtgp2 OUTP bp2 TRK VDD VSS tgate
xtgn1 OUTN bn1 TRK VDD VSS tgate
xtgn2 OUTN bn2 TRK VDD VSS tgate
* two units a side (half of this stage's four)
xcp1 xp bp1 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xcp2 xp bp2 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xcn1 xn bn1 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
xcn2 xn bn2 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
* the next stage's own top-plate switches on P2E
xtsp xp VCM TOP VDD VSS topsw
xtsn xn VCM TOP VDD VSS topsw
* estimated wire loads: bottom plates (M3 over field, 8.5 x 8.5 um, about 0.04 fF/um2,
* plus a 30 um strap) 5 fF each; the next stage's summing nodes 15 fF (strap and OTA gate)
cwbp1 bp1 VSS 5f
cwbp2 bp2 VSS 5f
cwbn1 bn1 VSS 5f
cwbn2 bn2 VSS 5f
cwxp xp VSS 15f
cwxn xn VSS 15f
.ends nextstage_load
