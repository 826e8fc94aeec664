* flash: the stage's 2.5-bit sub-ADC. A res_high_po ladder (16 x 50 mV from VRN to VRP) and six
* StrongARM comparators with a signal pair and a tap pair. Comparator i trips at the differential
* threshold th_i = (-0.5, -0.3, -0.1, +0.1, +0.3, +0.5 V) for i = 0..5: its tap pair (REFP, REFN) is
* (T3,T13), (T5,T11), (T7,T9), (T9,T7), (T11,T5), (T13,T3), so REFP - REFN = (kp - kn) x 50 mV.
* CMPi is the comparator's Q: 1 when VINP - VINN > th_i, held by its SR latch until the next LATCH.
*
* flash_core gives each comparator its own input pins (for a bench that searches six trip points
* at once); flash is the stage's view, every comparator on the one input pair.
*
* Wire loads are estimates for the schematic (removed once the flash is drawn and extracted):
* metal-2 over field at about 0.1 fF/um with fringe and neighbours, lengths from a column of six
* comparators at about 20 um pitch beside the ladder (the taps' MIM caps sit in metal 3/4 above both).

.subckt flash_core VINP0 VINN0 VINP1 VINN1 VINP2 VINN2 VINP3 VINN3 VINP4 VINN4 VINP5 VINN5
+ VRP VRN LATCH CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 VDD VSS
XL VRP VRN T3 T5 T7 T9 T11 T13 VSS ladder
*         INP   INN   REFP REFN LATCH Q    QB    VDD VSS
XC0 VINP0 VINN0 T3  T13 LATCH CMP0 CMPB0 VDD VSS strongarm
XC1 VINP1 VINN1 T5  T11 LATCH CMP1 CMPB1 VDD VSS strongarm
XC2 VINP2 VINN2 T7  T9  LATCH CMP2 CMPB2 VDD VSS strongarm
XC3 VINP3 VINN3 T9  T7  LATCH CMP3 CMPB3 VDD VSS strongarm
XC4 VINP4 VINN4 T11 T5  LATCH CMP4 CMPB4 VDD VSS strongarm
XC5 VINP5 VINN5 T13 T3  LATCH CMP5 CMPB5 VDD VSS strongarm
* LATCH: one line down the column of six (about 150 um) plus 100 um from the controller's buffer.
CWLATCH LATCH VSS 25f
* Taps: each runs about 60 um from the ladder to its two comparators.
CWT3 T3 VSS 6f
CWT5 T5 VSS 6f
CWT7 T7 VSS 6f
CWT9 T9 VSS 6f
CWT11 T11 VSS 6f
CWT13 T13 VSS 6f
* Outputs: about 150 um each to the controller's registers.
CWQ0 CMP0 VSS 15f
CWQ1 CMP1 VSS 15f
CWQ2 CMP2 VSS 15f
CWQ3 CMP3 VSS 15f
CWQ4 CMP4 VSS 15f
CWQ5 CMP5 VSS 15f
* Input stubs: about 30 um from the input trunk to each comparator's gates.
CWIP0 VINP0 VSS 3f
CWIN0 VINN0 VSS 3f
CWIP1 VINP1 VSS 3f
CWIN1 VINN1 VSS 3f
CWIP2 VINP2 VSS 3f
CWIN2 VINN2 VSS 3f
CWIP3 VINP3 VSS 3f
CWIN3 VINN3 VSS 3f
CWIP4 VINP4 VSS 3f
CWIN4 VINN4 VSS 3f
CWIP5 VINP5 VSS 3f
CWIN5 VINN5 VSS 3f
.ends flash_core

.subckt flash VINP VINN VRP VRN LATCH CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 VDD VSS
XF VINP VINN VINP VINN VINP VINN VINP VINN VINP VINN VINP VINN
+ VRP VRN LATCH CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 VDD VSS flash_core
* Input trunk: about 150 um along the column, each side.
CWINP VINP VSS 15f
CWINN VINN VSS 15f
.ends flash
