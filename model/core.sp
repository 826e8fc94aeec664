model core: the MDAC core's residue at a zero input and at the stage bench's seven, in one transient
* conversion nwarm takes vin = 0 and code 3; in its tick 6 the top plates float and the bottom
* plates still track, so a 50 mV input step there moves the summing nodes by the array's share

.include $ROOT/spice/nextstage_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tk = {1/(16*fs)}
.param tc = {16*tk}
.param t0 = {2*tk}
.param nwarm = 3
.param tend = {t0 + (nwarm + 8)*tc - 1.5*tk}
.param vstep = 0.05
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

* phases as the controller's: P1E ticks 0-5, P1 0-6, P2 8-14, P2E 8-13, RST = not P2
vp1e p1e_s 0 pulse(0 {vdd} {t0} 0.1n 0.1n {6*tk - 0.1n} {tc})
vp1  p1_s  0 pulse(0 {vdd} {t0} 0.1n 0.1n {7*tk - 0.1n} {tc})
vp2  p2_s  0 pulse(0 {vdd} {t0 + 8*tk} 0.1n 0.1n {7*tk - 0.1n} {tc})
vp2e p2e_s 0 pulse(0 {vdd} {t0 + 8*tk} 0.1n 0.1n {6*tk - 0.1n} {tc})
xbp1e p1e_s 0 0 vdd vdd p1e sky130_fd_sc_hd__buf_4
xbp1  p1_s  0 0 vdd vdd p1  sky130_fd_sc_hd__buf_8
xbp2  p2_s  0 0 vdd vdd p2  sky130_fd_sc_hd__buf_4
xbrst p2_s  0 0 vdd vdd rst sky130_fd_sc_hd__clkinv_2
xbp2e p2e_s 0 0 vdd vdd p2e sky130_fd_sc_hd__buf_4

* code of conversion c: 3 through the warm-up and the zero conversion, then 0 to 6
bdc dc 0 v = pwl((time - {t0})/{tc}, 0,3, {nwarm+1},3, {nwarm+1+e},0, {nwarm+2},0, {nwarm+2+e},1,
+ {nwarm+3},1, {nwarm+3+e},2, {nwarm+4},2, {nwarm+4+e},3, {nwarm+5},3, {nwarm+5+e},4,
+ {nwarm+6},4, {nwarm+6+e},5, {nwarm+7},5, {nwarm+7+e},6, {nwarm+20},6)
rdc dc 0 1meg
bfh1 fh1 0 v = v(dc) > 5.5 ? vdd : 0
bfh2 fh2 0 v = v(dc) > 4.5 ? vdd : 0
bfh3 fh3 0 v = v(dc) > 3.5 ? vdd : 0
bfl1 fl1 0 v = v(dc) < 0.5 ? vdd : 0
bfl2 fl2 0 v = v(dc) < 1.5 ? vdd : 0
bfl3 fl3 0 v = v(dc) < 2.5 ? vdd : 0
bfm1 fm1 0 v = v(dc) > 0.5 && v(dc) < 5.5 ? vdd : 0
bfm2 fm2 0 v = v(dc) > 1.5 && v(dc) < 4.5 ? vdd : 0
bfm3 fm3 0 v = v(dc) > 2.5 && v(dc) < 3.5 ? vdd : 0
xsh1 p2_s fh1 0 0 vdd vdd selh1 sky130_fd_sc_hd__and2_2
xsh2 p2_s fh2 0 0 vdd vdd selh2 sky130_fd_sc_hd__and2_2
xsh3 p2_s fh3 0 0 vdd vdd selh3 sky130_fd_sc_hd__and2_2
xsm1 p2_s fm1 0 0 vdd vdd selm1 sky130_fd_sc_hd__and2_2
xsm2 p2_s fm2 0 0 vdd vdd selm2 sky130_fd_sc_hd__and2_2
xsm3 p2_s fm3 0 0 vdd vdd selm3 sky130_fd_sc_hd__and2_2
xsl1 p2_s fl1 0 0 vdd vdd sell1 sky130_fd_sc_hd__and2_2
xsl2 p2_s fl2 0 0 vdd vdd sell2 sky130_fd_sc_hd__and2_2
xsl3 p2_s fl3 0 0 vdd vdd sell3 sky130_fd_sc_hd__and2_2

* input of conversion c, set in tick 10 of conversion c - 1; the zero conversion's step comes
* 0.15 tick after its sample and goes with the next input
bvi vi 0 v = pwl((time + {6*tk - t0})/{tc}, 0,0, {nwarm+12.15/16},0, {nwarm+12.2/16},{vstep},
+ {nwarm+1},{vstep}, {nwarm+1+e},-0.79, {nwarm+2},-0.79, {nwarm+2+e},-0.44, {nwarm+3},-0.44,
+ {nwarm+3+e},-0.24, {nwarm+4},-0.24, {nwarm+4+e},0.04, {nwarm+5},0.04, {nwarm+5+e},0.24,
+ {nwarm+6},0.24, {nwarm+6+e},0.44, {nwarm+7},0.44, {nwarm+7+e},0.79, {nwarm+20},0.79)
rvi vi vif 1k
cvi vif 0 1p
bvinp vinp_s 0 v = vcm + v(vif)/2
bvinn vinn_s 0 v = vcm - v(vif)/2
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xdut vinp vinn voutp voutn vrp vrn vcm ibias p1 p1e rst p2 selh1 selh2 selh3 selm1 selm2 selm3
+ sell1 sell2 sell3 vdd 0 mdac_core
xload voutp voutn vcm p2 p2e vdd 0 nextstage_load

.option klu
.tran 0.1n {tend} 0 0.25n

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(vrp) v(vrn) v(p1e) v(p2e) v(vdd) v(xdut.xp) v(xdut.xn)
run
let xp = v(xdut.xp)
let xn = v(xdut.xn)
write core.raw v(vinp) v(vinn) v(voutp) v(voutn) v(vrp) v(vrn) v(p1e) v(p2e) v(vdd) xp xn
.endc
.end
