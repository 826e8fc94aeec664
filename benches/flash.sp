flash trip points: six comparators on the ladder, each searched by its own input source in one transient
* Circuit: flash_core of spice/flash.spice (the ladder and six strongarm cells, as in flash, with one input
* pair per comparator). Each comparator's input is a differential source around {vcm} through 100 ohm a
* side. LATCH comes from a clock at {fs} through a kit inverter, high during tick 6 of 16.
* Search (bench logic, ideal elements): a binary search per comparator, one step per conversion. The
* input starts at the ideal threshold th_i; after each decision it moves down by s_n if Q = 1 (input above
* the trip point) and up by s_n if Q = 0, with s_n = 64, 32, ..., 0.5 mV, so after the last step the input
* lies within 0.5 mV of the trip point, and the accumulated move is the trip error. The search range is
* +-127.5 mV: a trip beyond that ends at the range's edge, far outside the 40 mV row.
* Conversion 0 is a warm-up (no step) that puts every SR latch in a defined state.
* A check flags a comparator that has not decided (OUTL, OUTR not split by half the supply 4 ns into
* LATCH) or whose SR latch is not at the rails (Q, QB not split by 80% of the supply) when the step is
* taken; any flag, or a search value that is not a number, makes trip_err_max_mv print 1000. A
* comparator that does not follow its input runs the search to the range's edge (127.5 mV).

.include $ROOT/spice/flash.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tick = {1/(16*fs)}
.param tconv = {16*tick}
.param ncyc = 9
.param tstop = {ncyc*tconv}
.param vref = {vrp-vrn}
.param th0 = {-10*vref/16} th1 = {-6*vref/16} th2 = {-2*vref/16}
.param th3 = {2*vref/16} th4 = {6*vref/16} th5 = {10*vref/16}
* the step is taken by charging cacc through a window of area tw
.param cacc = 1n
.param tw = {2*tick + 0.5n}
* the search moves on a 0.5 mV grid: the applied input and the result are rounded to it, so the
* integration error of a step (well under 0.1 mV) never reaches the comparator or the figure
.param q = 0.5m

* Supplies: the flash alone on VDD (its power); the clock driver and the output loads on VDDD.
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
* References through 10 ohm each (package and bench wiring).
VRP vrp_s 0 {vrp}
RRP vrp_s vrp 10
VRN vrn_s 0 {vrn}
RRN vrn_s vrn 10

* LATCH: the inverter's input is low during tick 6, through 50 ohm with 100 ps edges.
VCK ck_s 0 PULSE({vdd} 0 {6*tick - 50p} 100p 100p {tick - 100p} {tconv})
RCK ck_s ckn 50
XCK ckn 0 0 vddd vddd latch sky130_fd_sc_hd__inv_4

XF inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5
+ vrp vrn latch cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 vdd 0 flash_core

* Each output drives a kit inverter, standing in for the controller's register input.
XLD0 cmp0 0 0 vddd vddd ld0 sky130_fd_sc_hd__inv_1
XLD1 cmp1 0 0 vddd vddd ld1 sky130_fd_sc_hd__inv_1
XLD2 cmp2 0 0 vddd vddd ld2 sky130_fd_sc_hd__inv_1
XLD3 cmp3 0 0 vddd vddd ld3 sky130_fd_sc_hd__inv_1
XLD4 cmp4 0 0 vddd vddd ld4 sky130_fd_sc_hd__inv_1
XLD5 cmp5 0 0 vddd vddd ld5 sky130_fd_sc_hd__inv_1

* Search timing: the step window lies in ticks 9 to 11 (after LATCH falls, SR latches holding); the
* step size s_n = 128 mV / 2^n in conversion n >= 1, 0 in the warm-up.
VWIN win 0 PULSE(0 1 {9*tick} 0.5n 0.5n {2*tick} {tconv})
BSTP stp 0 V = time < {tconv} ? 0 : 0.128 * pow(2, -floor(time / {tconv}))
VCHK chk 0 PULSE(0 1 {6.65*tick} 0.1n 0.1n {0.2*tick} {tconv})

* Comparator 0 (th = -0.5 V)
BSP0 sp0 0 V = {vcm} + ({th0} + {q} * floor(v(acc0) / {q} + 0.5)) / 2
RSP0 sp0 inp0 100
BSN0 sn0 0 V = {vcm} - ({th0} + {q} * floor(v(acc0) / {q} + 0.5)) / 2
RSN0 sn0 inn0 100
CACC0 acc0 0 {cacc}
RACC0 acc0 0 1e12
BACC0 0 acc0 I = {cacc/tw} * v(win) * v(stp) * (v(cmp0) > {vdd/2} ? -1 : 1)
* Comparator 1 (th = -0.3 V)
BSP1 sp1 0 V = {vcm} + ({th1} + {q} * floor(v(acc1) / {q} + 0.5)) / 2
RSP1 sp1 inp1 100
BSN1 sn1 0 V = {vcm} - ({th1} + {q} * floor(v(acc1) / {q} + 0.5)) / 2
RSN1 sn1 inn1 100
CACC1 acc1 0 {cacc}
RACC1 acc1 0 1e12
BACC1 0 acc1 I = {cacc/tw} * v(win) * v(stp) * (v(cmp1) > {vdd/2} ? -1 : 1)
* Comparator 2 (th = -0.1 V)
BSP2 sp2 0 V = {vcm} + ({th2} + {q} * floor(v(acc2) / {q} + 0.5)) / 2
RSP2 sp2 inp2 100
BSN2 sn2 0 V = {vcm} - ({th2} + {q} * floor(v(acc2) / {q} + 0.5)) / 2
RSN2 sn2 inn2 100
CACC2 acc2 0 {cacc}
RACC2 acc2 0 1e12
BACC2 0 acc2 I = {cacc/tw} * v(win) * v(stp) * (v(cmp2) > {vdd/2} ? -1 : 1)
* Comparator 3 (th = +0.1 V)
BSP3 sp3 0 V = {vcm} + ({th3} + {q} * floor(v(acc3) / {q} + 0.5)) / 2
RSP3 sp3 inp3 100
BSN3 sn3 0 V = {vcm} - ({th3} + {q} * floor(v(acc3) / {q} + 0.5)) / 2
RSN3 sn3 inn3 100
CACC3 acc3 0 {cacc}
RACC3 acc3 0 1e12
BACC3 0 acc3 I = {cacc/tw} * v(win) * v(stp) * (v(cmp3) > {vdd/2} ? -1 : 1)
* Comparator 4 (th = +0.3 V)
BSP4 sp4 0 V = {vcm} + ({th4} + {q} * floor(v(acc4) / {q} + 0.5)) / 2
RSP4 sp4 inp4 100
BSN4 sn4 0 V = {vcm} - ({th4} + {q} * floor(v(acc4) / {q} + 0.5)) / 2
RSN4 sn4 inn4 100
CACC4 acc4 0 {cacc}
RACC4 acc4 0 1e12
BACC4 0 acc4 I = {cacc/tw} * v(win) * v(stp) * (v(cmp4) > {vdd/2} ? -1 : 1)
* Comparator 5 (th = +0.5 V)
BSP5 sp5 0 V = {vcm} + ({th5} + {q} * floor(v(acc5) / {q} + 0.5)) / 2
RSP5 sp5 inp5 100
BSN5 sn5 0 V = {vcm} - ({th5} + {q} * floor(v(acc5) / {q} + 0.5)) / 2
RSN5 sn5 inn5 100
CACC5 acc5 0 {cacc}
RACC5 acc5 0 1e12
BACC5 0 acc5 I = {cacc/tw} * v(win) * v(stp) * (v(cmp5) > {vdd/2} ? -1 : 1)

* Decision check: 1 uA into cflt for every comparator that is undecided during chk (0.65 to 0.85 tick
* after LATCH rises, 4 to 5.3 ns at 10 MS/s) or off the rails during the step window, from conversion 1
* on; each ns of flag leaves 1 mV on cflt (printed as decision_flag_ns; over 0.1 ns fails the search).
BFLT 0 flt I = 1u * (time > {tconv}) * (
+ v(chk) * ( (abs(v(xf.xc0.outl) - v(xf.xc0.outr)) < {0.5*vdd}) + (abs(v(xf.xc1.outl) - v(xf.xc1.outr)) < {0.5*vdd})
+          + (abs(v(xf.xc2.outl) - v(xf.xc2.outr)) < {0.5*vdd}) + (abs(v(xf.xc3.outl) - v(xf.xc3.outr)) < {0.5*vdd})
+          + (abs(v(xf.xc4.outl) - v(xf.xc4.outr)) < {0.5*vdd}) + (abs(v(xf.xc5.outl) - v(xf.xc5.outr)) < {0.5*vdd}) )
+ + v(win) * ( (abs(v(cmp0) - v(xf.cmpb0)) < {0.8*vdd}) + (abs(v(cmp1) - v(xf.cmpb1)) < {0.8*vdd})
+          + (abs(v(cmp2) - v(xf.cmpb2)) < {0.8*vdd}) + (abs(v(cmp3) - v(xf.cmpb3)) < {0.8*vdd})
+          + (abs(v(cmp4) - v(xf.cmpb4)) < {0.8*vdd}) + (abs(v(cmp5) - v(xf.cmpb5)) < {0.8*vdd}) ) )
CFLT flt 0 1p
RFLT flt 0 1e12

* gear: trapezoidal integration stalled (timestep too small) at clock edges in trial runs
.options method=gear

.csparam tstopv = {tstop}
.csparam tconvv = {tconv}
.csparam vddv = {vdd}
.csparam qv = {q}

.control
save v(acc0) v(acc1) v(acc2) v(acc3) v(acc4) v(acc5) v(flt) i(vdd) i(vrp)
tran 0.5n $&tstopv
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
* worst |error|; a flag, or a value that is not a number (every comparison with NaN is false), fails it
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
* power over the eight whole conversions after the warm-up
* (a failed measure leaves the -1 A placed here: a power and a current far off any budget)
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
