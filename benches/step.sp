step: full-swing steps of the MDAC core's residue, both slew rates and the output CM kick
* codes 6, 0, 6, 0 at +-0.79 V: every P2 goes from the shorted outputs to +-0.38 V a side

.include $ROOT/spice/mdac_core.spice
.include $ROOT/spice/nextstage_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tk = {1/(16*fs)}
.param tc = {16*tk}
.param t0 = {2*tk}
.param nwarm = 3
.param tend = {t0 + (nwarm + 4)*tc - 0.5*tk}
.param e = 0.001
vvdd vdd 0 {vdd}
vvrp vrp_s 0 {vrp}
rvrp vrp_s vrp 5
vvrn vrn_s 0 {vrn}
rvrn vrn_s vrn 5
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 5
vvib vib 0 {vdd}
iib vib ibias {ibias}

* phases as in the stage: P1E ticks 0-5, P1 0-6, P2 8-14, P2E 8-13, RST = not P2
vp1e p1e_s 0 pulse(0 {vdd} {t0} 0.1n 0.1n {6*tk - 0.1n} {tc})
vp1  p1_s  0 pulse(0 {vdd} {t0} 0.1n 0.1n {7*tk - 0.1n} {tc})
vp2  p2_s  0 pulse(0 {vdd} {t0 + 8*tk} 0.1n 0.1n {7*tk - 0.1n} {tc})
vp2e p2e_s 0 pulse(0 {vdd} {t0 + 8*tk} 0.1n 0.1n {6*tk - 0.1n} {tc})
xbp1e p1e_s 0 0 vdd vdd p1e sky130_fd_sc_hd__buf_4
xbp1  p1_s  0 0 vdd vdd p1  sky130_fd_sc_hd__buf_8
xbp2  p2_s  0 0 vdd vdd p2  sky130_fd_sc_hd__buf_4
xbrst p2_s  0 0 vdd vdd rst sky130_fd_sc_hd__clkinv_2
xbp2e p2e_s 0 0 vdd vdd p2e sky130_fd_sc_hd__buf_4

* code flags: 3 in the warm-up, then 6 0 6 0; all segments to VRP for 6, to VRN for 0
bdc dc 0 v = pwl((time - {t0})/{tc}, 0,3, {nwarm},3, {nwarm+e},6, {nwarm+1},6, {nwarm+1+e},0,
+ {nwarm+2},0, {nwarm+2+e},6, {nwarm+3},6, {nwarm+3+e},0, {nwarm+10},0)
rdc dc 0 1meg
bfh fh 0 v = v(dc) > 5.5 ? vdd : 0
bfl fl 0 v = v(dc) < 0.5 ? vdd : 0
bfm fm 0 v = v(dc) > 0.5 && v(dc) < 5.5 ? vdd : 0
xsh p2_s fh 0 0 vdd vdd selh sky130_fd_sc_hd__and2_4
xsm p2_s fm 0 0 vdd vdd selm sky130_fd_sc_hd__and2_4
xsl p2_s fl 0 0 vdd vdd sell sky130_fd_sc_hd__and2_4

* input: 0 in the warm-up, then +0.79 V and -0.79 V in turn; it moves in tick 10 of the
* conversion before, with a 1 ns ramp
bvi vi 0 v = pwl((time + {6*tk - t0})/{tc}, 0,0, {nwarm},0, {nwarm+e},0.79, {nwarm+1},0.79,
+ {nwarm+1+e},-0.79, {nwarm+2},-0.79, {nwarm+2+e},0.79, {nwarm+3},0.79, {nwarm+3+e},-0.79, {nwarm+10},-0.79)
rvi vi vif 1k
cvi vif 0 1p
bvinp vinp_s 0 v = vcm + v(vif)/2
bvinn vinn_s 0 v = vcm - v(vif)/2
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xdut vinp vinn voutp voutn vrp vrn vcm ibias p1 p1e rst p2 selh selh selh selm selm selm
+ sell sell sell vdd 0 mdac_core
xload voutp voutn vcm p2 p2e vdd 0 nextstage_load

* klu: half the time of the default solver on the extracted core
.option klu
.tran 0.1n {tend} 0 0.5n

.control
save v(voutp) v(voutn) v(vcm_s) v(p2)
run
let vcms = v(vcm_s)
write step.raw v(voutp) v(voutn) vcms v(p2)
.endc
.end
