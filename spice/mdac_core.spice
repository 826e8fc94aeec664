* mdac_core: the MCS MDAC of the Pincas stage: array, every switch, OTA, CMFB and bias.
*
* P1 (ticks 0-6): every bottom plate tracks its side's input through a tgate; P1E (ticks 0-5)
* holds both summing nodes XP/XN at VCM through topsw; the top plates float from edge 6 (the
* sample). P2 (ticks 8-14): C1 of each side closes from its bottom plate to its output;
* C2..C4 go by the code to VRP, VCM or VRN (sw3; the n side mirrored, so V_Y = V_CM: the middle
* level of both sides is VCM). RST (= not P2) shorts VOUTP to VOUTN so the OTA never runs open.
* Residue: VOUT = 4 VIN - k (VRP - VRN), k = D - 3, differential.
*
* The OTA's INP input device folds into its OUTN branch (OUTP - OUTN rises with INP - INN),
* so XP goes to INN and XN to INP: C1 then closes a negative loop from each output to the
* summing node of its own side.
*
* Estimated wire loads (removed once the core is drawn and extracted), metal over field at
* about 0.1 fF/um with fringe, lengths from an array of about 60 x 60 um beside the OTA:
*   summing nodes: a 60 um strap from the array's top plates to the OTA gates, beside
*     shields, 10 fF each;
*   outputs: 150 um of M3 to C1's tgate, the CMFB, the RST gate and the next stage, 20 fF;
*   bottom plates: M3 under the MIM unit (72 um2 at about 0.04 fF/um2) plus a 30 um strap to
*     its switches, 6 fF each;
*   phase lines: P1 runs past ten gates, 200 um, 20 fF; P2, P1E and RST 100 um, 10 fF;
*   each SEL line to two sw3, 80 um, 8 fF.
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
xota XN XP VOUTP VOUTN CMC VBP VBPC VBNC VBN VDD VSS ota_fc
xcmfb VOUTP VOUTN CMC VCM VBREF P1 P2 VDD VSS cmfb_sc

* output short while P2 is low
xrst VOUTP VOUTN RST VDD VSS tgate

* estimated wire loads (see the header)
cwxp XP VSS 10f
cwxn XN VSS 10f
cwop VOUTP VSS 20f
cwon VOUTN VSS 20f
cwbp1 BP1 VSS 6f
cwbp2 BP2 VSS 6f
cwbp3 BP3 VSS 6f
cwbp4 BP4 VSS 6f
cwbn1 BN1 VSS 6f
cwbn2 BN2 VSS 6f
cwbn3 BN3 VSS 6f
cwbn4 BN4 VSS 6f
cwcmc CMC VSS 4f
cwp1 P1 VSS 20f
cwp2 P2 VSS 10f
cwp1e P1E VSS 10f
cwrst RST VSS 10f
cwsh1 SELH1 VSS 8f
cwsh2 SELH2 VSS 8f
cwsh3 SELH3 VSS 8f
cwsm1 SELM1 VSS 8f
cwsm2 SELM2 VSS 8f
cwsm3 SELM3 VSS 8f
cwsl1 SELL1 VSS 8f
cwsl2 SELL2 VSS 8f
cwsl3 SELL3 VSS 8f
.ends mdac_core
