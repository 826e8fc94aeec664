# Real-number model of the stage

The model (model/mcs_stage.sv, Icarus `iverilog -g2012`) solves the charge equations of the MCS
MDAC on both sides together, as in the appendix of Analysis of Capacitor Mismatch in Segment of
MDAC at Pipelined ADC with Merged Capacitor Switching Technique. The charge on each top plate is
kept from the sample (top plates at V_CM, bottom plates at the input) into amplification (C1 at
the output, C2 to C4 at V_rp, V_Y or V_rn by the code). The OTA's input difference is the output
over its gain, the CMFB holds the output CM at V_CM, and the summing nodes' CM is left free. At
V_Y = V_rp it moves by (V_Y - V_CM)/4 for each segment at V_Y, and this term is what makes the
sigma ratio 1.1726. Holding each summing node at V_CM instead gives about 1.41.

The settled residue then passes a single pole with slew over the 37.5 ns of amplification,
starting from the reset (zero). The OTA's gain falls with the output from A_0 to A_swing at
0.76 V differential (1/A grows with the square of the output), and the model solves with the
secant gain at its own output. The flash decides on the input at the sample time plus the strobe
skew, with each comparator's trip error added to its threshold.

## Parameters

Every parameter comes from a simulation in the same command run, at the corner that signoff
gives it.

| parameter | source |
|---|---|
| C1p..C4p, C1n..C4n | the cap_mim_m3_1 devices of the extracted core on XP and XN, each mapped to its unit by the switch on its bottom net (P2 to VOUTP/VOUTN is C1, SELHj is C(j+1)); each device's value from a small-signal run at this corner; the extraction keeps no capacitor between a unit's own plates, since the device's model holds them |
| mismatch | the kit's sigma(dC/C) = 0.47 %um / sqrt((w + 0.15)(l + 0.15)), from the extracted w and l |
| C_p | extracted core, one transient: 0.15 tick after the sample the top plates float while the bottom plates still track, and a 50 mV differential input step reaches the summing nodes by the share C_sum/(C_sum + C_p); a warm-up conversion without the step takes out the top plates' own settling |
| A_0, A_swing, loop UGF | the ota_stab deck on the extracted OTA (a_dc_db, a_swing_db, ugf_mhz); tau = 1/(2 pi UGF) |
| slew rate | extracted core, the steepest 1 ns of the residue's rise in the seven conversions |
| trip errors | benches/flash.sp on the extracted flash at this corner, first the nominal circuit (no mismatch), then one draw with the command's own seed (101); a search that the bench fails fails the command |
| offset (agree) | extracted core, a conversion at zero input and code 3, which is not one of the compared inputs |
| kT/C noise (sndr) | .noise of the extracted core held in its sampling phase, at the summing nodes, times (C_sum + C_p)/C_sum |
| OTA noise (sndr) | .noise of the ota_stab deck's amplify configuration at the output |

C_p is measured on the differential share and given to both sides. Each side's own share also
holds the CM move of the OTA's tail node, which is square-law in the input step and no
capacitance of the summing node. The input pair's gate (80/0.5 um, LVT) is most of C_p: about
310 fF a side, so the feedback factor with it is 0.167 at tt. The beta that ota_stab prints
(0.234) leaves the OTA's own input capacitance out, because it sits on the OTA's side of the probe.

## Benches

| bench | rows | prints |
|---|---|---|
| model_budget | sigma_ratio, dnl, missing_codes (every corner) | the block parameters; sigma_vcm_mv, sigma_vrp_mv, sigma_ratio, sigma_ratio_eq, ratio_err_pct; dnl_max_lsb, missing_codes |
| agree | agreement (tt) | res0..res6 of the model and of the core, each less its own zero-input conversion; err_ideal_mv; err_max_mv |
| model_sndr | sndr (stretch, tt) | noise_in_uv, noise_out_uv, sndr_db (an estimate) |

The sigma ratio takes 10,000 draws of the eight units (fixed seed) and V_drop - V_ref at the six
boundaries, at V_Y = V_CM and at V_Y = V_rp on the same draws. The sigma of each boundary is taken
about its own mean and pooled over the six, because at V_Y = V_rp the boundaries have systematic
errors of their own through C_p. The ratio is compared with eq. 10 of the mismatch analysis at
V_Y = V_rp, sqrt(1 + 1.5 ((V_rp - V_CM) / (V_rp - V_rn))^2), computed from the corner's own
references (sigma_ratio_eq, 1.1726 at 1.3, 0.5 and 0.9 V).

DNL and missing codes come from a 10-bit converter of this stage and an ideal 8-bit back end, with
the output 128 D + B (B the back end's code of the residue on +-V_ref). A ramp of 32 points an LSB
runs from 2 LSB below to 2 LSB above full scale, once for each set of trip errors. A code's width
runs from the first point at or above it to the first at or above the next, so a stage that steps
back at a boundary shows a wide code. The end codes are left out. The layout's capacitors are
used as extracted, without a random draw.

The model_sndr bench records 4,096 conversions of a coherent sine at 409 cycles and 0.98 of full
scale, with Gaussian kT/C noise at the input and OTA noise at the residue, and fits a sine of
known frequency (three parameters). Everything left after the fit counts as noise and distortion.
ngspice has no periodic noise analysis, so both noise figures are estimates from .noise.

## Results

The block parameters that the model_budget bench measured at each corner in the CI run of commit
0b81826 (the core, the OTA and the flash extracted; the rows' own figures are in doc/results.md):

| corner | C_u (fF) | C_p (fF) | A_0 (dB) | A_swing (dB) | loop UGF (MHz) | slew (V/us) | sigma at V_CM / V_rp (mV) | ratio | worst trip error of the two flash runs (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 149.65 | 313.9 | 76.58 | 74.53 | 46.8 | 220 | 0.432 / 0.510 | 1.1819 | 8.5 |
| slow_cold | 170.54 | 309.9 | 75.63 | 72.93 | 53.7 | 266 | 0.432 / 0.510 | 1.1808 | 7.5 |
| slow_hot | 170.54 | 303.3 | 76.02 | 70.58 | 40.7 | 246 | 0.432 / 0.510 | 1.1807 | 8.5 |
| fast_hot | 130.28 | 313.1 | 76.79 | 74.19 | 43.6 | 180 | 0.432 / 0.511 | 1.1832 | 9.5 |

The DNL that row dnl reads is the residue's gain error at the stage's code boundaries, since the
ramp runs on the extracted capacitors without a mismatch draw.

The agree and model_sndr benches run only at tt in CI. At the other corners, from `signoff sim
signoff/pincas.toml BENCH --corner CORNER` on commit 231f59f, where no row judges them:

| corner | agree err_max_mv | err_ideal_mv | sampled noise (uV rms, input) | OTA noise (uV rms, residue) | sndr_db (estimate) |
|---|---|---|---|---|---|
| tt | 0.129 | 0.861 | 180 | 565 | 60.67 |
| slow_cold | 0.086 | 0.908 | 141 | 509 | 60.95 |
| slow_hot | 0.127 | 1.059 | 181 | 597 | 60.61 |
| fast_hot | 0.126 | 0.938 | 209 | 645 | 60.42 |

err_ideal_mv is the same comparison with an ideal model (the references and f_s alone). It also
passes the row, so the bench prints it beside err_max_mv to show what the block parameters add.

With C2p drawn at 9.0 um instead of 8.5 um in the array's schematic and the layout (the planted
fault tests/faults/dac_unit_wide.patch, built by `make netlists pex`), row dnl fails at every
corner in CI.

## Strobe skew

`make sine SKEW=0.5` runs a full-scale sine (0.995 V_ref) at 2039/4096 of f_s (4.978 MHz at
10 MS/s) through the model with ideal blocks. The MDAC samples at t and the flash at t + SKEW
(ns). MODEL_ARGS passes the model's own parameters, for example a trip error of 90 mV on
comparator 4 (`MODEL_ARGS=+trip4=0.09`). It prints:

| figure | meaning |
|---|---|
| sine_worst_residue_v | worst \|residue\| over the 4,096 conversions |
| sine_outside | conversions outside the next stage's +-V_ref |
| sine_changed | conversions whose code the skew changed, against the same sine and trip errors at zero skew |
| sine_changed_worst_v | worst \|residue\| among those |
| sine_changed_margin_v | V_ref less sine_changed_worst_v |

The end codes hold the worst residue over all conversions near 0.78 V at any skew up to about
2.3 ns, so sine_worst_residue_v cannot show the skew. The conversions whose code it changed can.
With the trip error of 90 mV on comparator 4, 0.5 ns of skew leaves the residue at 0.799 V and
2 ns puts 31 conversions outside.

The stage's own skew comes from the aperture bench (benches/aperture.sp, meas/aperture.tcl): a
0.79 V sine at 5/12 of f_s through the whole stage, with the core and the flash extracted. Each
block's sampling instant is fitted as a constant delay from the 50% fall of P1E, the MDAC's from
its twelve residues and the flash's from the sample held on comparator 2's gates. The figures at
the four corners, and the model's run at the worst of them, are in doc/design_review.rst (R1 and
U1).

With ideal blocks and every trip error at the row's 40 mV, all positive or all negative (both
give the same figures), the run gives:

| SKEW (ns) | conversions changed | worst among them (V) | margin to 0.8 V (V) | worst of all (V) | outside |
|---|---|---|---|---|---|
| 0 | 0 | | | 0.7840 | 0 |
| +-1 | 246 | 0.6584 | 0.142 | 0.7840 | 0 |
| +-2 | 489 | 0.7560 | 0.044 | 0.7840 | 0 |

With ideal blocks and no trip error, 6.25 ns (one tick) of skew changes 1,530 codes and puts 416
conversions outside, the worst at 1.020 V.

## Known answer

`make tcltest` (tests/model.test) solves the equations with +1 % on C2p alone, an ideal OTA, no
C_p and V_rp - V_rn = 0.8 V. The change of V_drop must be, within 0.05 mV:

| boundary (D) | 0/1 | 1/2 | 2/3 | 3/4 | 4/5 | 5/6 |
|---|---|---|---|---|---|---|
| V_Y = V_CM | +4.0 | 0 | 0 | 0 | 0 | +4.0 |
| V_Y = V_rp | +7.0 | -1.0 | -1.0 | +1.0 | +1.0 | +1.0 |
