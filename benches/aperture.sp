* aperture
* full-scale sine near nyquist; sampling instants of the mdac and the flash against p1e's fall

.include $ROOT/spice/pincas_stage.spice
.include $ROOT/spice/nextstage_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tk = {1/(16*fs)}
.param tc = {16*tk}
.param trel = {10.25*tk}
.param t0 = {trel + 2.25*tk}
.param nwarm = 3
.param nconv = 12
* 5 cycles in 12 conversions: the samples step by 150 deg and land on every multiple of 30 deg
.param fin = {5*fs/nconv}
.param amp = 0.79
.param tend = {t0 + (nwarm + nconv - 1)*tc + 15*tk}

vvdd vdd 0 {vdd}
vvrp vrp_s 0 {vrp}
rvrp vrp_s vrp 5
vvrn vrn_s 0 {vrn}
rvrn vrn_s vrn 5
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 5
vvib vib 0 {vdd}
iib vib ibias {ibias}

vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {tk/2 - 0.2n} {tk})
xclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4
vrst rst_s 0 pwl(0 0 {trel} 0 {trel + 0.2n} {vdd})
xrst rst_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* input: vin(t) = amp sin(2 pi fin t), 100 ohm a side
vinp vinp_s 0 sin({vcm} {amp/2} {fin} 0 0 0)
vinn vinn_s 0 sin({vcm} {-amp/2} {fin} 0 0 0)
rinp vinp_s vinp 100
rinn vinn_s vinn 100

xdut vinp vinn vrp vrn vcm ibias clk rst_n voutp voutn d0 d1 d2 p1o p2o p2eo vdd 0 pincas_stage
xload voutp voutn vcm p1o p2eo vdd 0 nextstage_load
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cp2o p2o 0 20f

.option klu
.tran 0.5n {tend}

.control
save v(vinp_s) v(vinn_s) v(voutp) v(voutn) v(vrp) v(vrn) v(xdut.p1e) v(p2eo) v(d0) v(d1) v(d2) v(vdd)
+ v(xdut.xflash.xf.gr2) v(xdut.xflash.xf.gl2) v(xdut.xflash.xf.hld)
run
let p1e = v(xdut.p1e)
let p2e = v(p2eo)
let vsrc = v(vinp_s) - v(vinn_s)
* comparator 2's gates carry its sample once hld grounds the bottom plates
let held = v(xdut.xflash.xf.gr2) - v(xdut.xflash.xf.gl2)
let hld = v(xdut.xflash.xf.hld)
write aperture.raw vsrc v(voutp) v(voutn) v(vrp) v(vrn) p1e p2e v(d0) v(d1) v(d2) v(vdd) held hld
.endc
.end
