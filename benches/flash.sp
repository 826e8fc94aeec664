flash trip points, all six searched in one transient

* each comparator's source moves by a binary search of 64 .. 0.5 mV, one step a decision, at
* vcm (conversions 0-7); then a narrow search of 4 .. 0.5 mV around that result at vcm + 50 mV
* (8-11) and at vcm - 50 mV (12-15). the accumulated move is the trip error

.include $ROOT/spice/flash.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tick = {1/(16*fs)}
.param tconv = {16*tick}
.param ncyc = 16
.param tstop = {ncyc*tconv}
.param vref = {vrp-vrn}
.param th0 = {-10*vref/16} th1 = {-6*vref/16} th2 = {-2*vref/16}
.param th3 = {2*vref/16} th4 = {6*vref/16} th5 = {10*vref/16}
.param cmdev = 0.05
.param cacc = 1n
.param tw = {2*tick + 0.5n}
* input and result on a 0.5 mV grid, so the step's integration error never reaches either
.param q = 0.5m
* cm and search segment change in tick 12, while the comparators hold
.param tcu = {7*tconv + 12*tick}
.param tcd = {11*tconv + 12*tick}

* supplies: the flash alone on VDD, drivers and loads on VDDD
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}

* references through 10 ohm (package and wiring)
VRP vrp_s 0 {vrp}
RRP vrp_s vrp 10
VRN vrn_s 0 {vrn}
RRN vrn_s vrn 10

* phases as the stage drives them: P1E in ticks 0-5, LATCH in tick 7, each through a buf_4
VP1E p1e_s 0 PULSE(0 {vdd} {-50p} 100p 100p {6*tick - 100p} {tconv})
RP1E p1e_s p1e_a 50
XP1E p1e_a 0 0 vddd vddd p1e sky130_fd_sc_hd__buf_4
VLAT lat_s 0 PULSE(0 {vdd} {7*tick - 50p} 100p 100p {tick - 100p} {tconv})
RLAT lat_s lat_a 50
XLAT lat_a 0 0 vddd vddd latch sky130_fd_sc_hd__buf_4

XF inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5
+ vrp vrn p1e latch cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 vdd 0 flash_core

* register inputs of the controller, 150 um away
XLD0 cmp0 0 0 vddd vddd ld0 sky130_fd_sc_hd__inv_1
XLD1 cmp1 0 0 vddd vddd ld1 sky130_fd_sc_hd__inv_1
XLD2 cmp2 0 0 vddd vddd ld2 sky130_fd_sc_hd__inv_1
XLD3 cmp3 0 0 vddd vddd ld3 sky130_fd_sc_hd__inv_1
XLD4 cmp4 0 0 vddd vddd ld4 sky130_fd_sc_hd__inv_1
XLD5 cmp5 0 0 vddd vddd ld5 sky130_fd_sc_hd__inv_1
CWQ0 cmp0 0 15f
CWQ1 cmp1 0 15f
CWQ2 cmp2 0 15f
CWQ3 cmp3 0 15f
CWQ4 cmp4 0 15f
CWQ5 cmp5 0 15f

* search steps in ticks 9 to 11, while the SR latches hold and the comparators are not tracking
VWIN win 0 PULSE(0 1 {9*tick} 0.5n 0.5n {2*tick} {tconv})
* conversion 0 decides exactly at the threshold and may stay metastable, so it is not checked
BSTP stp 0 V = (time < {8*tconv}) * 0.064 * pow(2, -floor(time / {tconv}))
BSTU stu 0 V = (time > {8*tconv}) * (time < {12*tconv}) * 0.004 * pow(2, 8 - floor(time / {tconv}))
BSTD std 0 V = (time > {12*tconv}) * 0.004 * pow(2, 12 - floor(time / {tconv}))
VCMO cmo 0 PWL(0 0 {tcu} 0 {tcu + 0.5n} {cmdev} {tcd} {cmdev} {tcd + 0.5n} {-cmdev})
VSU su 0 PWL(0 0 {tcu} 0 {tcu + 0.5n} 1 {tcd} 1 {tcd + 0.5n} 0)
VSD sd 0 PWL(0 0 {tcd} 0 {tcd + 0.5n} 1)
VCHK chk 0 PULSE(0 1 {7.85*tick} 0.1n 0.1n {0.1*tick} {tconv})

* comparator 0
BSP0 sp0 0 V = {vcm} + v(cmo) + ({th0} + {q} * floor((v(acc0) + v(su) * v(acu0) + v(sd) * v(acd0)) / {q} + 0.5)) / 2
RSP0 sp0 inp0 100
BSN0 sn0 0 V = {vcm} + v(cmo) - ({th0} + {q} * floor((v(acc0) + v(su) * v(acu0) + v(sd) * v(acd0)) / {q} + 0.5)) / 2
RSN0 sn0 inn0 100
CACC0 acc0 0 {cacc}
RACC0 acc0 0 1e12
BACC0 0 acc0 I = {cacc/tw} * v(win) * v(stp) * (v(cmp0) > {vdd/2} ? -1 : 1)
CACU0 acu0 0 {cacc}
RACU0 acu0 0 1e12
BACU0 0 acu0 I = {cacc/tw} * v(win) * v(stu) * (v(cmp0) > {vdd/2} ? -1 : 1)
CACD0 acd0 0 {cacc}
RACD0 acd0 0 1e12
BACD0 0 acd0 I = {cacc/tw} * v(win) * v(std) * (v(cmp0) > {vdd/2} ? -1 : 1)

* comparator 1
BSP1 sp1 0 V = {vcm} + v(cmo) + ({th1} + {q} * floor((v(acc1) + v(su) * v(acu1) + v(sd) * v(acd1)) / {q} + 0.5)) / 2
RSP1 sp1 inp1 100
BSN1 sn1 0 V = {vcm} + v(cmo) - ({th1} + {q} * floor((v(acc1) + v(su) * v(acu1) + v(sd) * v(acd1)) / {q} + 0.5)) / 2
RSN1 sn1 inn1 100
CACC1 acc1 0 {cacc}
RACC1 acc1 0 1e12
BACC1 0 acc1 I = {cacc/tw} * v(win) * v(stp) * (v(cmp1) > {vdd/2} ? -1 : 1)
CACU1 acu1 0 {cacc}
RACU1 acu1 0 1e12
BACU1 0 acu1 I = {cacc/tw} * v(win) * v(stu) * (v(cmp1) > {vdd/2} ? -1 : 1)
CACD1 acd1 0 {cacc}
RACD1 acd1 0 1e12
BACD1 0 acd1 I = {cacc/tw} * v(win) * v(std) * (v(cmp1) > {vdd/2} ? -1 : 1)

* comparator 2
BSP2 sp2 0 V = {vcm} + v(cmo) + ({th2} + {q} * floor((v(acc2) + v(su) * v(acu2) + v(sd) * v(acd2)) / {q} + 0.5)) / 2
RSP2 sp2 inp2 100
BSN2 sn2 0 V = {vcm} + v(cmo) - ({th2} + {q} * floor((v(acc2) + v(su) * v(acu2) + v(sd) * v(acd2)) / {q} + 0.5)) / 2
RSN2 sn2 inn2 100
CACC2 acc2 0 {cacc}
RACC2 acc2 0 1e12
BACC2 0 acc2 I = {cacc/tw} * v(win) * v(stp) * (v(cmp2) > {vdd/2} ? -1 : 1)
CACU2 acu2 0 {cacc}
RACU2 acu2 0 1e12
BACU2 0 acu2 I = {cacc/tw} * v(win) * v(stu) * (v(cmp2) > {vdd/2} ? -1 : 1)
CACD2 acd2 0 {cacc}
RACD2 acd2 0 1e12
BACD2 0 acd2 I = {cacc/tw} * v(win) * v(std) * (v(cmp2) > {vdd/2} ? -1 : 1)

* comparator 3
BSP3 sp3 0 V = {vcm} + v(cmo) + ({th3} + {q} * floor((v(acc3) + v(su) * v(acu3) + v(sd) * v(acd3)) / {q} + 0.5)) / 2
RSP3 sp3 inp3 100
BSN3 sn3 0 V = {vcm} + v(cmo) - ({th3} + {q} * floor((v(acc3) + v(su) * v(acu3) + v(sd) * v(acd3)) / {q} + 0.5)) / 2
RSN3 sn3 inn3 100
CACC3 acc3 0 {cacc}
RACC3 acc3 0 1e12
BACC3 0 acc3 I = {cacc/tw} * v(win) * v(stp) * (v(cmp3) > {vdd/2} ? -1 : 1)
CACU3 acu3 0 {cacc}
RACU3 acu3 0 1e12
BACU3 0 acu3 I = {cacc/tw} * v(win) * v(stu) * (v(cmp3) > {vdd/2} ? -1 : 1)
CACD3 acd3 0 {cacc}
RACD3 acd3 0 1e12
BACD3 0 acd3 I = {cacc/tw} * v(win) * v(std) * (v(cmp3) > {vdd/2} ? -1 : 1)

* comparator 4
BSP4 sp4 0 V = {vcm} + v(cmo) + ({th4} + {q} * floor((v(acc4) + v(su) * v(acu4) + v(sd) * v(acd4)) / {q} + 0.5)) / 2
RSP4 sp4 inp4 100
BSN4 sn4 0 V = {vcm} + v(cmo) - ({th4} + {q} * floor((v(acc4) + v(su) * v(acu4) + v(sd) * v(acd4)) / {q} + 0.5)) / 2
RSN4 sn4 inn4 100
CACC4 acc4 0 {cacc}
RACC4 acc4 0 1e12
BACC4 0 acc4 I = {cacc/tw} * v(win) * v(stp) * (v(cmp4) > {vdd/2} ? -1 : 1)
CACU4 acu4 0 {cacc}
RACU4 acu4 0 1e12
BACU4 0 acu4 I = {cacc/tw} * v(win) * v(stu) * (v(cmp4) > {vdd/2} ? -1 : 1)
CACD4 acd4 0 {cacc}
RACD4 acd4 0 1e12
BACD4 0 acd4 I = {cacc/tw} * v(win) * v(std) * (v(cmp4) > {vdd/2} ? -1 : 1)

* comparator 5
BSP5 sp5 0 V = {vcm} + v(cmo) + ({th5} + {q} * floor((v(acc5) + v(su) * v(acu5) + v(sd) * v(acd5)) / {q} + 0.5)) / 2
RSP5 sp5 inp5 100
BSN5 sn5 0 V = {vcm} + v(cmo) - ({th5} + {q} * floor((v(acc5) + v(su) * v(acu5) + v(sd) * v(acd5)) / {q} + 0.5)) / 2
RSN5 sn5 inn5 100
CACC5 acc5 0 {cacc}
RACC5 acc5 0 1e12
BACC5 0 acc5 I = {cacc/tw} * v(win) * v(stp) * (v(cmp5) > {vdd/2} ? -1 : 1)
CACU5 acu5 0 {cacc}
RACU5 acu5 0 1e12
BACU5 0 acu5 I = {cacc/tw} * v(win) * v(stu) * (v(cmp5) > {vdd/2} ? -1 : 1)
CACD5 acd5 0 {cacc}
RACD5 acd5 0 1e12
BACD5 0 acd5 I = {cacc/tw} * v(win) * v(std) * (v(cmp5) > {vdd/2} ? -1 : 1)

* undecided flag: 1 uA into cflt while a comparator is not split 0.85 to 0.95 tick after latch
* rises (its sr latch and the register that takes d at edge 8 need the rest of the tick) or its
* sr latch is off the rails; 0.1 ns of flag fails the search
BFLT 0 flt I = 1u * (time > {tconv}) * (
+ v(chk) * ( (abs(v(xf.outl0) - v(xf.outr0)) < {0.5*vdd}) + (abs(v(xf.outl1) - v(xf.outr1)) < {0.5*vdd})
+          + (abs(v(xf.outl2) - v(xf.outr2)) < {0.5*vdd}) + (abs(v(xf.outl3) - v(xf.outr3)) < {0.5*vdd})
+          + (abs(v(xf.outl4) - v(xf.outr4)) < {0.5*vdd}) + (abs(v(xf.outl5) - v(xf.outr5)) < {0.5*vdd}) )
+ + v(win) * ( (abs(v(cmp0) - v(xf.cmpb0)) < {0.8*vdd}) + (abs(v(cmp1) - v(xf.cmpb1)) < {0.8*vdd})
+          + (abs(v(cmp2) - v(xf.cmpb2)) < {0.8*vdd}) + (abs(v(cmp3) - v(xf.cmpb3)) < {0.8*vdd})
+          + (abs(v(cmp4) - v(xf.cmpb4)) < {0.8*vdd}) + (abs(v(cmp5) - v(xf.cmpb5)) < {0.8*vdd}) ) )
CFLT flt 0 1p
RFLT flt 0 1e12

* gear, because trapezoidal stalled at clock edges; trtol=3, because 7 moved trips 2 to 3 mV;
* no klu, which took nine times as long on the extracted flash
.options method=gear trtol=3

.csparam tstopv = {tstop}
.csparam tconvv = {tconv}
.csparam tcmv = {8*tconv}
.csparam vddv = {vdd}
.csparam qv = {q}

.control
save v(acc0) v(acc1) v(acc2) v(acc3) v(acc4) v(acc5) v(acu0) v(acu1) v(acu2) v(acu3) v(acu4) v(acu5)
+ v(acd0) v(acd1) v(acd2) v(acd3) v(acd4) v(acd5) v(flt) i(vdd) i(vrp)
tran 2n $&tstopv
let last = length(time) - 1
let fl = v(flt)[last]

* worst |error| at vcm and at either offset cm; a flag, a search at its range's edge or a NaN
* (every comparison with it is false) fails the figure
let trip_err_max_mv = 0
let trip_cm_err_max_mv = 0
let cm_shift_max_mv = 0
let ok = 1
let okcm = 1
foreach k 0 1 2 3 4 5
  let a = 1000 * qv * floor(acc{$k}[last] / qv + 0.5)
  let u = 1000 * qv * floor(acu{$k}[last] / qv + 0.5)
  let d = 1000 * qv * floor(acd{$k}[last] / qv + 0.5)
  let trip_err{$k}_mv = a
  if abs(a) lt 127.4
  else
    let ok = 0
  end
  if abs(u) lt 7.4 and abs(d) lt 7.4
  else
    let okcm = 0
  end
  let ea = abs(a)
  if ea gt trip_err_max_mv
    let trip_err_max_mv = ea
  end
  let ec = max(abs(a + u), abs(a + d))
  if ec gt trip_cm_err_max_mv
    let trip_cm_err_max_mv = ec
  end
  let es = max(abs(u), abs(d))
  if es gt cm_shift_max_mv
    let cm_shift_max_mv = es
  end
end
if fl gt 1e-4
  let ok = 0
end
if ok eq 0
  echo "flash search failed: undecided comparator, or a trip at the search range's edge or not a number"
  let trip_err_max_mv = 1000
  let okcm = 0
end
if okcm eq 0
  echo "flash cm search failed: a trip at the window's edge, or the search at vcm failed"
  let trip_cm_err_max_mv = 1000
end
let decision_flag_ns = 1000 * fl

* power over conversions 1 to 7, at vcm; a failed measure leaves -1 A
let idd_avg = -1
let irp_avg = -1
meas tran idd_avg avg i(vdd) from=$&tconvv to=$&tcmv
meas tran irp_avg avg i(vrp) from=$&tconvv to=$&tcmv
let flash_power_uw = -1e6 * vddv * idd_avg
let ladder_ua = -1e6 * irp_avg
print trip_err_max_mv trip_err0_mv trip_err1_mv trip_err2_mv trip_err3_mv trip_err4_mv trip_err5_mv
print trip_cm_err_max_mv cm_shift_max_mv
print flash_power_uw ladder_ua decision_flag_ns
.endc
.end
