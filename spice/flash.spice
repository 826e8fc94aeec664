.include ../build/xschem/ladder.spice
.include ../build/xschem/flash_phase.spice
.include ../build/xschem/strongarm.spice

* flash_core gives each comparator its own input pins for the trip search; OUTLn, OUTRn, GLn
* and GRn are labelled in the layout for the benches that read them

.subckt flash_core VINP0 VINN0 VINP1 VINN1 VINP2 VINN2 VINP3 VINN3 VINP4 VINN4 VINP5 VINN5
+ VRP VRN P1E LATCH CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 VDD VSS
XL VRP VRN T3 T5 T7 T9 T11 T13 VSS ladder
XP P1E P1EB TRK TRKB HLD VDD VSS flash_phase
*     INP   INN   REFP REFN phases            LATCH Q    QB    probes                  VDD VSS
XC0 VINP0 VINN0 T3  T13 P1EB TRK TRKB HLD LATCH CMP0 CMPB0 OUTL0 OUTR0 GL0 GR0 VDD VSS strongarm
XC1 VINP1 VINN1 T5  T11 P1EB TRK TRKB HLD LATCH CMP1 CMPB1 OUTL1 OUTR1 GL1 GR1 VDD VSS strongarm
XC2 VINP2 VINN2 T7  T9  P1EB TRK TRKB HLD LATCH CMP2 CMPB2 OUTL2 OUTR2 GL2 GR2 VDD VSS strongarm
XC3 VINP3 VINN3 T9  T7  P1EB TRK TRKB HLD LATCH CMP3 CMPB3 OUTL3 OUTR3 GL3 GR3 VDD VSS strongarm
XC4 VINP4 VINN4 T11 T5  P1EB TRK TRKB HLD LATCH CMP4 CMPB4 OUTL4 OUTR4 GL4 GR4 VDD VSS strongarm
XC5 VINP5 VINN5 T13 T3  P1EB TRK TRKB HLD LATCH CMP5 CMPB5 OUTL5 OUTR5 GL5 GR5 VDD VSS strongarm
.ends flash_core

.subckt flash VINP VINN VRP VRN P1E LATCH CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 VDD VSS
XF VINP VINN VINP VINN VINP VINN VINP VINN VINP VINN VINP VINN
+ VRP VRN P1E LATCH CMP0 CMP1 CMP2 CMP3 CMP4 CMP5 VDD VSS flash_core
* input trunk, about 150 um a side
CWINP VINP VSS 15f
CWINN VINN VSS 15f
* outputs, about 150 um to the controller
CWQ0 CMP0 VSS 15f
CWQ1 CMP1 VSS 15f
CWQ2 CMP2 VSS 15f
CWQ3 CMP3 VSS 15f
CWQ4 CMP4 VSS 15f
CWQ5 CMP5 VSS 15f
.ends flash
