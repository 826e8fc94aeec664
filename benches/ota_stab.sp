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

* phases through kit buffers, held at their levels of ticks 8 to 13 (P2 and P2E high); the
* control section steps them through tick 14 (P2E low), P1 and the gap ticks
vp2  p2_s  0 dc {vdd}
vp2e p2e_s 0 dc {vdd}
vp1  p1_s  0 dc 0
xbp2  p2_s  0 0 vdd vdd p2  sky130_fd_sc_hd__buf_4
xbp2e p2e_s 0 0 vdd vdd p2e sky130_fd_sc_hd__buf_4
xbp1  p1_s  0 0 vdd vdd p1  sky130_fd_sc_hd__buf_8
xbrst p2_s  0 0 vdd vdd rst sky130_fd_sc_hd__clkinv_2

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
* output short while P2 is low
xrst voutp voutn rst vdd 0 tgate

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

.csparam vddv = {vdd}

.control
save voutp voutn xp xn gp gn cmc_o cmc_f vcm vvdda#branch vinjp#branch vinjn#branch vinjc#branch
* an ota off its bias point (current a third off 600 uA, output cm 50 mV off), a loop gain not
* positive at low frequency or a failed measure prints pm_deg = cm_pm_deg = -999
set okv = 1
set id_s = -1
set cm_s = -1
set ugf_s = -1
set cmugf_s = -1
set gdc_s = -999
set adc_s = -999
set beta_s = -1
set asw_s = -999
let pm_min = 1000
let cm_pm_min = 1000

* p2 with p2e high (ticks 8 to 13), p2 with p2e low (tick 14): dm and cm loops; p1 and the
* gap ticks (rst high): cm loop
foreach k 1 2 3 4
  set phase = p2e
  if $k = 2
    set phase = tick14
    alter vp2e dc = 0
  end
  if $k = 3
    set phase = p1
    alter vp2 dc = 0
    alter vp1 dc = $&vddv
  end
  if $k = 4
    set phase = gap
    alter vp1 dc = 0
  end
  op
  let ota_ua = -i(vvdda) * 1e6
  let out_cm_v = (v(voutp) + v(voutn))/2
  let cm_err = abs(out_cm_v - v(vcm))
  if $k = 1
    set id_s = "$&ota_ua"
    set cm_s = "$&out_cm_v"
  end
  if ota_ua < 400
    set okv = 0
  end
  if ota_ua > 800
    set okv = 0
  end
  if cm_err > 0.05
    set okv = 0
  end
  let ugf_d = 1
  let ph_d = -1000
  if $k < 3
    * dm, voltage then current injection
    alter @vinjp[acmag] = 0.5
    alter @vinjn[acmag] = 0.5
    ac dec 40 10 10g
    let tvd = -(v(xp) - v(xn))/(v(gp) - v(gn))
    let aol = (v(voutp) - v(voutn))/(v(gp) - v(gn))
    let bfb = (v(xp) - v(xn))/(v(voutp) - v(voutn))
    set vplot = $curplot
    alter @vinjp[acmag] = 0
    alter @vinjn[acmag] = 0
    alter @iinjp[acmag] = 1
    alter @iinjn[acmag] = 1
    ac dec 40 10 10g
    let tid = (2 + i(vinjp) - i(vinjn))/(i(vinjn) - i(vinjp))
    let tvd = {$vplot}.tvd
    let td = (tvd*tid - 1)/(tvd + tid + 2)
    alter @iinjp[acmag] = 0
    alter @iinjn[acmag] = 0
    let tddb = db(td)
    let tdph = 180/pi*cph(td)
    if real(td[0]) <= 0
      set okv = 0
    end
    let ugf_d = -1
    let ph_d = -999
    meas ac ugf_d when tddb=0 fall=1
    meas ac ph_d find tdph when tddb=0 fall=1
    if ugf_d <= 0
      set okv = 0
    end
    if $k = 1
      * dm loop gain for the datasheet's plot, and the amplifier's figures
      let aoldb = db({$vplot}.aol)
      let bmag = mag({$vplot}.bfb)
      wrdata loopgain.txt tddb tdph
      let dc_gain_db = -999
      let a_dc_db = -999
      let beta = -1
      meas ac dc_gain_db find tddb at=10
      meas ac a_dc_db find aoldb at=10
      meas ac beta find bmag at=1e6
      let ugf_mhz = ugf_d/1e6
      set ugf_s = "$&ugf_mhz"
      set gdc_s = "$&dc_gain_db"
      set adc_s = "$&a_dc_db"
      set beta_s = "$&beta"
    end
    let pm_ph = 180 + ph_d
    echo "pm_{$phase}_deg = $&pm_ph"
    if pm_ph < pm_min
      let pm_min = pm_ph
    end
  end
  * cm, voltage then current injection
  alter @vinjc[acmag] = 1
  ac dec 40 10 10g
  let tvc = -v(cmc_f)/v(cmc_o)
  set vplot = $curplot
  alter @vinjc[acmag] = 0
  alter @iinjc[acmag] = 1
  ac dec 40 10 10g
  let tic = (1 + i(vinjc))/(-i(vinjc))
  let tvc = {$vplot}.tvc
  let tc = (tvc*tic - 1)/(tvc + tic + 2)
  alter @iinjc[acmag] = 0
  let tcdb = db(tc)
  let tcph = 180/pi*cph(tc)
  if real(tc[0]) <= 0
    set okv = 0
  end
  let ugf_c = -1
  let ph_c = -999
  meas ac ugf_c when tcdb=0 fall=1
  meas ac ph_c find tcph when tcdb=0 fall=1
  if ugf_c <= 0
    set okv = 0
  end
  if $k = 1
    let cm_ugf_mhz = ugf_c/1e6
    set cmugf_s = "$&cm_ugf_mhz"
  end
  let cm_pm_ph = 180 + ph_c
  echo "cm_pm_{$phase}_deg = $&cm_pm_ph"
  if cm_pm_ph < cm_pm_min
    let cm_pm_min = cm_pm_ph
  end
end
set pm_s = "$&pm_min"
set cmpm_s = "$&cm_pm_min"
if $okv = 0
  set pm_s = -999
  set cmpm_s = -999
end

* gain at the swing, back in p2 with p2e high: outputs held at vcm +- 0.38 V and +- 0.45 V,
* the lower sign of each
alter vp1 dc = 0
alter vp2 dc = $&vddv
alter vp2e dc = $&vddv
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
