* a made-up extracted core: two top-plate switches with their inverters, one sampling gate
.subckt core P1 P1E P2 XP XN VINP VCM VDD VSS
X0 VSS P1E xtp_enb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 xtp_enb P1E VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 VSS P1E xtn_enb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 VDD P1E xtn_enb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X4 XP P1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
X5 XP xtp_enb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35
X6 XN P1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
X7 XN xtn_enb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35
X8 VSS P1 xs_enb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 VDD P1 xs_enb VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X10 bp1 P1 VINP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X11 XP XN bp1 bp1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
Cw0 P1E XP 1.0e-16
Cw1 XN P1E 1.0e-16
Cw2 xtp_enb XP 3.7e-16
Cw3 XN xtn_enb 3.6e-16
Cw4 XP xs_enb 2.0e-18
Cw5 P1 XN 5.0e-18
Cw6 XP P1 1.0e-18
Cw7 XP VSS 3.0e-14
Cw8 P2 VSS
+ 1.0e-15
Cw9 XN VSS 3.0e-14
.ends core
