ota_stab: loop gain of ota_fc in the amplify configuration, DM and CM, by Tian's method
* the OTA as in P2, t = 0 the first instant of P2

.include $ROOT/spice/nextstage_load.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tk = {1/(16*fs)}

* supply, references and bias (source resistances of the reference buffers)
vvdd vdd 0 {vdd}
vvrp vrp_s 0 {vrp}
rvrp vrp_s vrp 5
vvrn vrn_s 0 {vrn}
rvrn vrn_s vrn 5
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 5
vvib vib 0 {vdd}
iib vib ibias {ibias}

* phases through kit buffers; t = 0 is tick 8 of a conversion: P2 high for 7 ticks,
* P2E for 6, P1 low until tick 16
vp2  p2_s  0 pulse({vdd} 0 {7*tk} 0.1n 0.1n {9*tk - 0.1n} {16*tk})
vp2e p2e_s 0 pulse({vdd} 0 {6*tk} 0.1n 0.1n {10*tk - 0.1n} {16*tk})
vp1  p1_s  0 pulse(0 {vdd} {8*tk} 0.1n 0.1n {7*tk - 0.1n} {16*tk})
xbp2  p2_s  0 0 vdd vdd p2  sky130_fd_sc_hd__buf_4
xbp2e p2e_s 0 0 vdd vdd p2e sky130_fd_sc_hd__buf_4
xbp1  p1_s  0 0 vdd vdd p1  sky130_fd_sc_hd__buf_8

* the OTA, its CMFB and its bias, wired as in mdac_core
xbias ibias vbp vbpc vbnc vbn vbref vdd 0 bias_gen
* OUTP rises with INP: the summing node XP (C1 to VOUTP) goes to INN, XN to INP
* the OTA on a supply source of its own, so that its current is read at the bench
vvdda vdda 0 {vdd}
xota gn gp voutp voutn cmc_o vbp vbpc vbnc vbn vdda 0 ota_fc
xcmfb voutp voutn cmc_f vcm vbref p1 p2 vdd 0 cmfb_sc

* feedback network: the array; C1 (unit 1) to the outputs, units 2..4 to VCM (SELM = P2)
xarr xp xn bp1 bp2 bp3 bp4 bn1 bn2 bn3 bn4 mcs_array
xt1p bp1 voutp p2 vdd 0 tgate
xt1n bn1 voutn p2 vdd 0 tgate
xs2p bp2 0 p2 0 vrp vcm vrn vdd 0 sw3
xs3p bp3 0 p2 0 vrp vcm vrn vdd 0 sw3
xs4p bp4 0 p2 0 vrp vcm vrn vdd 0 sw3
xs2n bn2 0 p2 0 vrn vcm vrp vdd 0 sw3
xs3n bn3 0 p2 0 vrn vcm vrp vdd 0 sw3
xs4n bn4 0 p2 0 vrn vcm vrp vdd 0 sw3
* next stage: half an array, bottom plates tracking in P2, top plates on VCM in P2E
xload voutp voutn vcm p2 p2e vdd 0 nextstage_load

* the core's straps outside ota_fc: extracted mdac_core less ota_fc's own extraction
cwxp xp 0 40f
cwxn xn 0 40f
cwop voutp 0 55f
cwon voutn 0 55f
cwcm cmc_o 0 12f

* Tian probes: DM at the inputs (anti-phase), CM at CMC; all off but the one of each .ac
vinjp gp xp dc 0 ac 0.5
vinjn gn xn dc 0 ac 0.5 180
iinjp 0 xp dc 0 ac 0
iinjn 0 xn dc 0 ac 0 180
vinjc cmc_o cmc_f dc 0 ac 0
iinjc 0 cmc_f dc 0 ac 0

* bench-only dc paths. esw trims xp's dc level so that voutp - voutn settles at vt, because an
* offset would otherwise rail the outputs at the .op
lxp xp vosp 1e12
esw vosp vcm vtd 0 -1
vvt vt 0 dc 0
bvt vtd 0 v = v(vt) - (v(voutp) - v(voutn))
lxn xn vcm 1e12
bcm ecm 0 v = (v(voutp) + v(voutn))/2 - (v(vcm) - v(vbref))
lcm ecm cmc_f 1e12

.control
save voutp voutn xp xn gp gn cmc_o cmc_f vcm vvdda#branch vinjp#branch vinjn#branch vinjc#branch
* an ota off its bias point (current a third off 600 uA, output cm 50 mV off), a loop gain not
* positive at low frequency or a failed measure prints pm_deg = cm_pm_deg = -999
set okv = 1
set id_s = -1
set cm_s = -1
set pm_s = -999
set cmpm_s = -999
set ugf_s = -1
set cmugf_s = -1
set gdc_s = -999
set adc_s = -999
set beta_s = -1
set asw_s = -999
op
let ota_ua = -i(vvdda) * 1e6
let out_cm_v = (v(voutp) + v(voutn))/2
let cm_err = abs(out_cm_v - v(vcm))
set id_s = "$&ota_ua"
set cm_s = "$&out_cm_v"
if ota_ua < 400
  set okv = 0
end
if ota_ua > 800
  set okv = 0
end
if cm_err > 0.05
  set okv = 0
end
* DM, voltage injection
ac dec 40 10 10g
* DM, current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 10 10g
* CM, voltage injection
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 40 10 10g
* CM, current injection
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 40 10 10g
* loop gains of ac1..ac4
let tvd = -(ac1.v(xp) - ac1.v(xn))/(ac1.v(gp) - ac1.v(gn))
let tid = (2 + ac2.i(vinjp) - ac2.i(vinjn))/(ac2.i(vinjn) - ac2.i(vinjp))
let td = (tvd*tid - 1)/(tvd + tid + 2)
let tvc = -ac3.v(cmc_f)/ac3.v(cmc_o)
let tic = (1 + i(vinjc))/(-i(vinjc))
let tc = (tvc*tic - 1)/(tvc + tic + 2)
let aol = (ac1.v(voutp) - ac1.v(voutn))/(ac1.v(gp) - ac1.v(gn))
let bfb = (ac1.v(xp) - ac1.v(xn))/(ac1.v(voutp) - ac1.v(voutn))
let tddb = db(td)
let tdph = 180/pi*cph(td)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
let aoldb = db(aol)
let bmag = mag(bfb)
* dm loop gain for the datasheet's plot
wrdata loopgain.txt tddb tdph
* a loop gain that is not positive real at low frequency is not negative feedback
let td0 = real(td[0])
let tc0 = real(tc[0])
if td0 <= 0
  set okv = 0
end
if tc0 <= 0
  set okv = 0
end
* failing values first, so a failed measure keeps none of an older result
let ugf_d = -1
let ph_d = -999
let ugf_c = -1
let ph_c = -999
let dc_gain_db = -999
let a_dc_db = -999
let beta = -1
meas ac ugf_d when tddb=0 fall=1
meas ac ph_d find tdph when tddb=0 fall=1
meas ac ugf_c when tcdb=0 fall=1
meas ac ph_c find tcph when tcdb=0 fall=1
meas ac dc_gain_db find tddb at=10
meas ac a_dc_db find aoldb at=10
meas ac beta find bmag at=1e6
if ugf_d <= 0
  set okv = 0
end
if ugf_c <= 0
  set okv = 0
end
let pm_deg = 180 + ph_d
let cm_pm_deg = 180 + ph_c
let ugf_mhz = ugf_d/1e6
let cm_ugf_mhz = ugf_c/1e6
set pm_s = "$&pm_deg"
set cmpm_s = "$&cm_pm_deg"
set ugf_s = "$&ugf_mhz"
set cmugf_s = "$&cm_ugf_mhz"
set gdc_s = "$&dc_gain_db"
set adc_s = "$&a_dc_db"
set beta_s = "$&beta"
if $okv = 0
  set pm_s = -999
  set cmpm_s = -999
end
* gain at the swing: outputs held at vcm +- 0.38 V and +- 0.45 V, the lower sign of each
alter @iinjc[acmag] = 0
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
set asw_s = -999
set asw45_s = -999
foreach vsw 0.76 0.90
  set swok = 1
  alter vvt dc = $vsw
  op
  let sw_err = abs(v(voutp) - v(voutn) - $vsw)
  if sw_err > 0.01
    set swok = 0
  end
  ac dec 10 10 100
  let asp = db((v(voutp) - v(voutn))/(v(gp) - v(gn)))
  let a_up = -999
  meas ac a_up find asp at=10
  set aup_s = "$&a_up"
  alter vvt dc = -$vsw
  op
  let sw_err = abs(v(voutp) - v(voutn) + $vsw)
  if sw_err > 0.01
    set swok = 0
  end
  ac dec 10 10 100
  let asn = db((v(voutp) - v(voutn))/(v(gp) - v(gn)))
  let a_dn = -999
  meas ac a_dn find asn at=10
  let a_sw = $aup_s
  if a_dn < a_sw
    let a_sw = a_dn
  end
  if $swok = 0
    let a_sw = -999
  end
  if $vsw = 0.76
    set asw_s = "$&a_sw"
  else
    set asw45_s = "$&a_sw"
  end
end
echo "pm_deg = $pm_s"
echo "ugf_mhz = $ugf_s"
echo "dc_gain_db = $gdc_s"
echo "a_dc_db = $adc_s"
echo "cm_pm_deg = $cmpm_s"
echo "cm_ugf_mhz = $cmugf_s"
echo "ota_ua = $id_s"
echo "out_cm_v = $cm_s"
echo "a_swing_db = $asw_s"
echo "a_swing45_db = $asw45_s"
echo "beta = $beta_s"
.endc
.end
