flash trip points, all six searched in one transient

* each comparator's source, centred on VCM + cmoff, moves by a binary search of 64 .. 0.5 mV,
* one step a decision; the accumulated move is the trip error

.include $ROOT/spice/flash.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param cmoff = 0
.param tick = {1/(16*fs)}
.param tconv = {16*tick}
.param ncyc = 8
.param tstop = {ncyc*tconv}
.param vref = {vrp-vrn}
.param th0 = {-10*vref/16} th1 = {-6*vref/16} th2 = {-2*vref/16}
.param th3 = {2*vref/16} th4 = {6*vref/16} th5 = {10*vref/16}
.param cacc = 1n
.param tw = {2*tick + 0.5n}
* input and result on a 0.5 mV grid, so the step's integration error never reaches either
.param q = 0.5m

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

* register inputs of the controller
XLD0 cmp0 0 0 vddd vddd ld0 sky130_fd_sc_hd__inv_1
XLD1 cmp1 0 0 vddd vddd ld1 sky130_fd_sc_hd__inv_1
XLD2 cmp2 0 0 vddd vddd ld2 sky130_fd_sc_hd__inv_1
XLD3 cmp3 0 0 vddd vddd ld3 sky130_fd_sc_hd__inv_1
XLD4 cmp4 0 0 vddd vddd ld4 sky130_fd_sc_hd__inv_1
XLD5 cmp5 0 0 vddd vddd ld5 sky130_fd_sc_hd__inv_1

* search steps in ticks 9 to 11, while the SR latches hold and the comparators are not tracking
VWIN win 0 PULSE(0 1 {9*tick} 0.5n 0.5n {2*tick} {tconv})
* conversion 0 decides exactly at the threshold and may stay metastable, so it is not checked
BSTP stp 0 V = 0.064 * pow(2, -floor(time / {tconv}))
VCHK chk 0 PULSE(0 1 {7.65*tick} 0.1n 0.1n {0.2*tick} {tconv})

* comparator 0
BSP0 sp0 0 V = {vcm} + {cmoff} + ({th0} + {q} * floor(v(acc0) / {q} + 0.5)) / 2
RSP0 sp0 inp0 100
BSN0 sn0 0 V = {vcm} + {cmoff} - ({th0} + {q} * floor(v(acc0) / {q} + 0.5)) / 2
RSN0 sn0 inn0 100
CACC0 acc0 0 {cacc}
RACC0 acc0 0 1e12
BACC0 0 acc0 I = {cacc/tw} * v(win) * v(stp) * (v(cmp0) > {vdd/2} ? -1 : 1)
* comparator 1
BSP1 sp1 0 V = {vcm} + {cmoff} + ({th1} + {q} * floor(v(acc1) / {q} + 0.5)) / 2
RSP1 sp1 inp1 100
BSN1 sn1 0 V = {vcm} + {cmoff} - ({th1} + {q} * floor(v(acc1) / {q} + 0.5)) / 2
RSN1 sn1 inn1 100
CACC1 acc1 0 {cacc}
RACC1 acc1 0 1e12
BACC1 0 acc1 I = {cacc/tw} * v(win) * v(stp) * (v(cmp1) > {vdd/2} ? -1 : 1)
* comparator 2
BSP2 sp2 0 V = {vcm} + {cmoff} + ({th2} + {q} * floor(v(acc2) / {q} + 0.5)) / 2
RSP2 sp2 inp2 100
BSN2 sn2 0 V = {vcm} + {cmoff} - ({th2} + {q} * floor(v(acc2) / {q} + 0.5)) / 2
RSN2 sn2 inn2 100
CACC2 acc2 0 {cacc}
RACC2 acc2 0 1e12
BACC2 0 acc2 I = {cacc/tw} * v(win) * v(stp) * (v(cmp2) > {vdd/2} ? -1 : 1)
* comparator 3
BSP3 sp3 0 V = {vcm} + {cmoff} + ({th3} + {q} * floor(v(acc3) / {q} + 0.5)) / 2
RSP3 sp3 inp3 100
BSN3 sn3 0 V = {vcm} + {cmoff} - ({th3} + {q} * floor(v(acc3) / {q} + 0.5)) / 2
RSN3 sn3 inn3 100
CACC3 acc3 0 {cacc}
RACC3 acc3 0 1e12
BACC3 0 acc3 I = {cacc/tw} * v(win) * v(stp) * (v(cmp3) > {vdd/2} ? -1 : 1)
* comparator 4
BSP4 sp4 0 V = {vcm} + {cmoff} + ({th4} + {q} * floor(v(acc4) / {q} + 0.5)) / 2
RSP4 sp4 inp4 100
BSN4 sn4 0 V = {vcm} + {cmoff} - ({th4} + {q} * floor(v(acc4) / {q} + 0.5)) / 2
RSN4 sn4 inn4 100
CACC4 acc4 0 {cacc}
RACC4 acc4 0 1e12
BACC4 0 acc4 I = {cacc/tw} * v(win) * v(stp) * (v(cmp4) > {vdd/2} ? -1 : 1)
* comparator 5
BSP5 sp5 0 V = {vcm} + {cmoff} + ({th5} + {q} * floor(v(acc5) / {q} + 0.5)) / 2
RSP5 sp5 inp5 100
BSN5 sn5 0 V = {vcm} + {cmoff} - ({th5} + {q} * floor(v(acc5) / {q} + 0.5)) / 2
RSN5 sn5 inn5 100
CACC5 acc5 0 {cacc}
RACC5 acc5 0 1e12
BACC5 0 acc5 I = {cacc/tw} * v(win) * v(stp) * (v(cmp5) > {vdd/2} ? -1 : 1)

* undecided flag: 1 uA into cflt while a comparator is not split 0.65 to 0.85 tick after latch
* or its sr latch is off the rails; 0.1 ns of flag fails the search
BFLT 0 flt I = 1u * (time > {tconv}) * (
+ v(chk) * ( (abs(v(xf.xc0.outl) - v(xf.xc0.outr)) < {0.5*vdd}) + (abs(v(xf.xc1.outl) - v(xf.xc1.outr)) < {0.5*vdd})
+          + (abs(v(xf.xc2.outl) - v(xf.xc2.outr)) < {0.5*vdd}) + (abs(v(xf.xc3.outl) - v(xf.xc3.outr)) < {0.5*vdd})
+          + (abs(v(xf.xc4.outl) - v(xf.xc4.outr)) < {0.5*vdd}) + (abs(v(xf.xc5.outl) - v(xf.xc5.outr)) < {0.5*vdd}) )
+ + v(win) * ( (abs(v(cmp0) - v(xf.cmpb0)) < {0.8*vdd}) + (abs(v(cmp1) - v(xf.cmpb1)) < {0.8*vdd})
+          + (abs(v(cmp2) - v(xf.cmpb2)) < {0.8*vdd}) + (abs(v(cmp3) - v(xf.cmpb3)) < {0.8*vdd})
+          + (abs(v(cmp4) - v(xf.cmpb4)) < {0.8*vdd}) + (abs(v(cmp5) - v(xf.cmpb5)) < {0.8*vdd}) ) )
CFLT flt 0 1p
RFLT flt 0 1e12

* gear, because trapezoidal stalled at clock edges; trtol=3, because 7 moved trips 2 to 3 mV
.options method=gear trtol=3

.csparam tstopv = {tstop}
.csparam tconvv = {tconv}
.csparam vddv = {vdd}
.csparam qv = {q}

.control
save v(acc0) v(acc1) v(acc2) v(acc3) v(acc4) v(acc5) v(flt) i(vdd) i(vrp)
tran 2n $&tstopv
let last = length(time) - 1
let a0 = qv * floor(v(acc0)[last] / qv + 0.5)
let a1 = qv * floor(v(acc1)[last] / qv + 0.5)
let a2 = qv * floor(v(acc2)[last] / qv + 0.5)
let a3 = qv * floor(v(acc3)[last] / qv + 0.5)
let a4 = qv * floor(v(acc4)[last] / qv + 0.5)
let a5 = qv * floor(v(acc5)[last] / qv + 0.5)
let fl = v(flt)[last]
let trip_err0_mv = 1000 * a0
let trip_err1_mv = 1000 * a1
let trip_err2_mv = 1000 * a2
let trip_err3_mv = 1000 * a3
let trip_err4_mv = 1000 * a4
let trip_err5_mv = 1000 * a5

* worst |error|; a flag, or a NaN (every comparison with it is false), fails it
let trip_err_max_mv = 0
let ok = 1
foreach e $&trip_err0_mv $&trip_err1_mv $&trip_err2_mv $&trip_err3_mv $&trip_err4_mv $&trip_err5_mv
  let ea = abs($e)
  if ea gt trip_err_max_mv
    let trip_err_max_mv = ea
  end
  if ea lt 500
  else
    let ok = 0
  end
end
if fl gt 1e-4
  let ok = 0
end
if ok eq 0
  echo "flash search failed: undecided comparator or bad search value"
  let trip_err_max_mv = 1000
end
let decision_flag_ns = 1000 * fl

* power over the last seven conversions; a failed measure leaves -1 A
let idd_avg = -1
let irp_avg = -1
meas tran idd_avg avg i(vdd) from=$&tconvv to=$&tstopv
meas tran irp_avg avg i(vrp) from=$&tconvv to=$&tstopv
let flash_power_uw = -1e6 * vddv * idd_avg
let ladder_ua = -1e6 * irp_avg
print trip_err_max_mv trip_err0_mv trip_err1_mv trip_err2_mv trip_err3_mv trip_err4_mv trip_err5_mv
print flash_power_uw ladder_ua decision_flag_ns
.endc
.end
