* flash_core gives each comparator its own input pins for the trip search

.subckt flash_core VINP0 VINN0 VINP1 VINN1 VINP2 VINN2 VINP3 VINN3 VINP4 VINN4 VINP5 VINN5
+ VRP VRN P1E LATCH CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 VDD VSS
XL VRP VRN T3 T5 T7 T9 T11 T13 VSS ladder
XP P1E P1EB TRK TRKB HLD VDD VSS flash_phase
*     INP   INN   REFP REFN phases            LATCH Q    QB    VDD VSS
XC0 VINP0 VINN0 T3  T13 P1EB TRK TRKB HLD LATCH CMP0 CMPB0 VDD VSS strongarm
XC1 VINP1 VINN1 T5  T11 P1EB TRK TRKB HLD LATCH CMP1 CMPB1 VDD VSS strongarm
XC2 VINP2 VINN2 T7  T9  P1EB TRK TRKB HLD LATCH CMP2 CMPB2 VDD VSS strongarm
XC3 VINP3 VINN3 T9  T7  P1EB TRK TRKB HLD LATCH CMP3 CMPB3 VDD VSS strongarm
XC4 VINP4 VINN4 T11 T5  P1EB TRK TRKB HLD LATCH CMP4 CMPB4 VDD VSS strongarm
XC5 VINP5 VINN5 T13 T3  P1EB TRK TRKB HLD LATCH CMP5 CMPB5 VDD VSS strongarm

* clock lines, 150 um down the column
CWLATCH LATCH VSS 15f
CWP1EB P1EB VSS 15f
CWTRK TRK VSS 15f
CWTRKB TRKB VSS 15f
CWHLD HLD VSS 15f
* P1E, 20 um to the phase generator
CWP1E P1E VSS 2f

* taps, about 60 um to their two comparators
CWT3 T3 VSS 6f
CWT5 T5 VSS 6f
CWT7 T7 VSS 6f
CWT9 T9 VSS 6f
CWT11 T11 VSS 6f
CWT13 T13 VSS 6f

* outputs, about 150 um to the controller
CWQ0 CMP0 VSS 15f
CWQ1 CMP1 VSS 15f
CWQ2 CMP2 VSS 15f
CWQ3 CMP3 VSS 15f
CWQ4 CMP4 VSS 15f
CWQ5 CMP5 VSS 15f

* input stubs, about 30 um from the trunk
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

.subckt flash VINP VINN VRP VRN P1E LATCH CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 VDD VSS
XF VINP VINN VINP VINN VINP VINN VINP VINN VINP VINN VINP VINN
+ VRP VRN P1E LATCH CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 VDD VSS flash_core
* input trunk, about 150 um a side
CWINP VINP VSS 15f
CWINN VINN VSS 15f
.ends flash
