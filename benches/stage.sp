* stage
* seven dc inputs, one a code, ends at +-0.79 v; read when p2e_out falls at the load

.include $ROOT/spice/pincas_stage.spice
.include $ROOT/spice/nextstage_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tk = {1/(16*fs)}
.param tc = {16*tk}
* reset released while clk is low; the synchroniser starts tick 0 on the third rising edge, at 12.5 tk
.param trel = {10.25*tk}
.param t0 = {trel + 2.25*tk}
.param nwarm = 3
.param vi0 = -0.79
.param vi1 = -0.44
.param vi2 = -0.24
.param vi3 = 0.04
.param vi4 = 0.24
.param vi5 = 0.44
.param vi6 = 0.79
* warm-up and first measured conversion at vi0; each later input steps in tick 10 of the one before
.param ts = {t0 + nwarm*tc + 10*tk}
.param tend = {t0 + (nwarm + 6)*tc + 15*tk}

* references through 5 ohm (pad and line); ibias from its own source so its power counts
vvdd vdd 0 {vdd}
vvrp vrp_s 0 {vrp}
rvrp vrp_s vrp 5
vvrn vrn_s 0 {vrn}
rvrn vrn_s vrn 5
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 5
vvib vib 0 {vdd}
iib vib ibias {ibias}

* clock: 16 fs square wave with 0.2 ns edges, through a kit inverter
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {tk/2 - 0.2n} {tk})
xclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4
* reset: low, released at trel, through a kit buffer
vrst rst_s 0 pwl(0 0 {trel} 0 {trel + 0.2n} {vdd})
xrst rst_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* input: differential around VCM, 100 ohm a side
vinp vinp_s 0 pwl(0 {vcm + vi0/2}
+ {ts} {vcm + vi0/2} {ts + 1n} {vcm + vi1/2}
+ {ts + tc} {vcm + vi1/2} {ts + tc + 1n} {vcm + vi2/2}
+ {ts + 2*tc} {vcm + vi2/2} {ts + 2*tc + 1n} {vcm + vi3/2}
+ {ts + 3*tc} {vcm + vi3/2} {ts + 3*tc + 1n} {vcm + vi4/2}
+ {ts + 4*tc} {vcm + vi4/2} {ts + 4*tc + 1n} {vcm + vi5/2}
+ {ts + 5*tc} {vcm + vi5/2} {ts + 5*tc + 1n} {vcm + vi6/2})
vinn vinn_s 0 pwl(0 {vcm - vi0/2}
+ {ts} {vcm - vi0/2} {ts + 1n} {vcm - vi1/2}
+ {ts + tc} {vcm - vi1/2} {ts + tc + 1n} {vcm - vi2/2}
+ {ts + 2*tc} {vcm - vi2/2} {ts + 2*tc + 1n} {vcm - vi3/2}
+ {ts + 3*tc} {vcm - vi3/2} {ts + 3*tc + 1n} {vcm - vi4/2}
+ {ts + 4*tc} {vcm - vi4/2} {ts + 4*tc + 1n} {vcm - vi5/2}
+ {ts + 5*tc} {vcm - vi5/2} {ts + 5*tc + 1n} {vcm - vi6/2})
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xdut vinp vinn vrp vrn vcm ibias clk rst_n voutp voutn d0 d1 d2 p1o p2o p2eo vdd 0 pincas_stage

* the next stage: tracks on P1_OUT, its top plates open when P2E_OUT falls
xload voutp voutn vcm p1o p2eo vdd 0 nextstage_load
* the code outputs go to the next stage's registers: 10 fF each
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cp2o p2o 0 20f

* closed replica of the top-plate switch for its on-resistance, on a source of its own
vvcmr vcmr 0 {vcm}
xtsr rtx vcmr vdd vdd 0 topsw
itsr 0 rtx 10u

* klu halves the run time on this netlist
.option klu
.tran 0.5n {tend}

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(vrp) v(vrn) v(vrp_s) v(vrn_s) v(vcm_s) v(vdd) v(vib) v(xdut.p1e) v(xdut.latch)
+ v(p2eo) v(d0) v(d1) v(d2) i(vvdd) i(vvrp) i(vvrn) i(vvcm) i(vvib) v(rtx) v(vcmr)
run
let vrps = v(vrp_s)
let vrns = v(vrn_s)
let vcms = v(vcm_s)
let p1e = v(xdut.p1e)
let latch = v(xdut.latch)
let p2e = v(p2eo)
let ivdd = i(vvdd)
let ivrp = i(vvrp)
let ivrn = i(vvrn)
let ivcm = i(vvcm)
let iib = i(vvib)
write stage.raw v(vinp) v(vinn) v(voutp) v(voutn) v(vrp) v(vrn) p1e latch p2e v(d0) v(d1) v(d2) v(vdd) ivdd vrps ivrp vrns ivrn vcms ivcm v(vib) iib
* replica's on-resistance
let ron = (v(rtx) - v(vcmr))/10u
let nlast = length(ron) - 1
let topsw_ron_ohm = ron[nlast]
print topsw_ron_ohm
.endc
.end
