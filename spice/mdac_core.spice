.include ../build/xschem/mcs_array.spice
.include ../build/xschem/tgate.spice
.include ../build/xschem/sw3.spice
.include ../build/xschem/topsw.spice
.include ../build/xschem/ota_fc.spice
.include ../build/xschem/cmfb_sc.spice
.include ../build/xschem/bias_gen.spice

.subckt mdac_core VINP VINN VOUTP VOUTN VRP VRN VCM IBIAS P1 P1E RST P2
+ SELH1 SELH2 SELH3 SELM1 SELM2 SELM3 SELL1 SELL2 SELL3 VDD VSS

* array: top plates XP/XN, unit 1 of each side is C1
xarr XP XN BP1 BP2 BP3 BP4 BN1 BN2 BN3 BN4 mcs_array

* bottom-plate sampling (P1), one tgate a unit
xsp1 VINP BP1 P1 VDD VSS tgate
xsp2 VINP BP2 P1 VDD VSS tgate
xsp3 VINP BP3 P1 VDD VSS tgate
xsp4 VINP BP4 P1 VDD VSS tgate
xsn1 VINN BN1 P1 VDD VSS tgate
xsn2 VINN BN2 P1 VDD VSS tgate
xsn3 VINN BN3 P1 VDD VSS tgate
xsn4 VINN BN4 P1 VDD VSS tgate

* C1 to the output (P2)
xfp BP1 VOUTP P2 VDD VSS tgate
xfn BN1 VOUTN P2 VDD VSS tgate

* three-level DAC switches: segment j = 1, 2, 3 on C2, C3, C4; the n side has VRP and VRN
* swapped, so one code moves the two sides oppositely: +-Vref differential per segment
*    BP  SELH  SELM  SELL  VH  VM  VL  VDD VSS
xdp2 BP2 SELH1 SELM1 SELL1 VRP VCM VRN VDD VSS sw3
xdp3 BP3 SELH2 SELM2 SELL2 VRP VCM VRN VDD VSS sw3
xdp4 BP4 SELH3 SELM3 SELL3 VRP VCM VRN VDD VSS sw3
xdn2 BN2 SELH1 SELM1 SELL1 VRN VCM VRP VDD VSS sw3
xdn3 BN3 SELH2 SELM2 SELL2 VRN VCM VRP VDD VSS sw3
xdn4 BN4 SELH3 SELM3 SELL3 VRN VCM VRP VDD VSS sw3

* top plates to VCM in P1E
xtp XP VCM P1E VDD VSS topsw
xtn XN VCM P1E VDD VSS topsw

* OTA, its SC CMFB and the bias from IBIAS
xbias IBIAS VBP VBPC VBNC VBN VBREF VDD VSS bias_gen
* OUTP rises with INP: XP goes to INN, so that C1 closes a negative loop
xota XN XP VOUTP VOUTN CMC VBP VBPC VBNC VBN VDD VSS ota_fc
xcmfb VOUTP VOUTN CMC VCM VBREF P1 P2 VDD VSS cmfb_sc

* output short while P2 is low
xrst VOUTP VOUTN RST VDD VSS tgate

.ends mdac_core
