.include mdac_core.spice
.include flash.spice
.include ../build/ctrl/pincas_ctrl.spice

.subckt pincas_stage VINP VINN VRP VRN VCM IBIAS CLK RST_N VOUTP VOUTN D0 D1 D2
+ P1_OUT P2_OUT P2E_OUT VDD VSS
xctrl CLK RST_N CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 p1_r p1e_r latch_r rst_r p2_r p2e_r
+ selh1_r selh2_r selh3_r selm1_r selm2_r selm3_r sell1_r sell2_r sell3_r D0 D1 D2
+ p1o_r p2o_r p2eo_r VDD VSS pincas_ctrl

* switch drivers (kit pins A VGND VNB VPB VPWR X)
* p1e: top plates of mdac and flash from one driver, so both sample on the same edge; 50 ff
xdp1e  p1e_r   VSS VSS VDD VDD P1E   sky130_fd_sc_hd__buf_4
* latch: six comparators and 250 um, 60 ff
xdlat  latch_r VSS VSS VDD VDD LATCH sky130_fd_sc_hd__buf_4
* p1: eight sampling gates, cmfb switches and 200 um, 0.25 pf
xdp1   p1_r    VSS VSS VDD VDD P1    sky130_fd_sc_hd__buf_8
* p2: two c1 gates and cmfb switches, 80 ff
xdp2   p2_r    VSS VSS VDD VDD P2    sky130_fd_sc_hd__buf_4
xdrst  rst_r   VSS VSS VDD VDD RST   sky130_fd_sc_hd__buf_2
* sel: two sw3 gates each, 25 ff
xdsh1 selh1_r VSS VSS VDD VDD SELH1 sky130_fd_sc_hd__buf_2
xdsh2 selh2_r VSS VSS VDD VDD SELH2 sky130_fd_sc_hd__buf_2
xdsh3 selh3_r VSS VSS VDD VDD SELH3 sky130_fd_sc_hd__buf_2
xdsm1 selm1_r VSS VSS VDD VDD SELM1 sky130_fd_sc_hd__buf_2
xdsm2 selm2_r VSS VSS VDD VDD SELM2 sky130_fd_sc_hd__buf_2
xdsm3 selm3_r VSS VSS VDD VDD SELM3 sky130_fd_sc_hd__buf_2
xdsl1 sell1_r VSS VSS VDD VDD SELL1 sky130_fd_sc_hd__buf_2
xdsl2 sell2_r VSS VSS VDD VDD SELL2 sky130_fd_sc_hd__buf_2
xdsl3 sell3_r VSS VSS VDD VDD SELL3 sky130_fd_sc_hd__buf_2
* next stage's phases, 200 um each
xdo1  p1o_r  VSS VSS VDD VDD P1_OUT  sky130_fd_sc_hd__buf_4
xdo2  p2o_r  VSS VSS VDD VDD P2_OUT  sky130_fd_sc_hd__buf_4
xdo2e p2eo_r VSS VSS VDD VDD P2E_OUT sky130_fd_sc_hd__buf_4

* controller to drivers, 150 um of metal 2
cwr1 p1_r VSS 15f
cwr2 p1e_r VSS 15f
cwr3 latch_r VSS 15f
cwr4 p2_r VSS 15f
cwr5 rst_r VSS 15f
* drivers to flash, 100 um
cwp1e P1E VSS 10f
cwlat LATCH VSS 10f

xmdac VINP VINN VOUTP VOUTN VRP VRN VCM IBIAS P1 P1E RST P2 SELH1 SELH2 SELH3
+ SELM1 SELM2 SELM3 SELL1 SELL2 SELL3 VDD VSS mdac_core
xflash VINP VINN VRP VRN P1E LATCH CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 VDD VSS flash
.ends pincas_stage
