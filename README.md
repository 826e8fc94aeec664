# Pincas

Pincas is the front 2.5-bit stage of a 10-bit, 10 MS/s pipelined ADC for the receive path of an
optical-link chip, in SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 85 C). It holds a
merged-capacitor-switching (MCS) MDAC whose differential signal ground V_Y is V_CM, a flash of six
StrongARM comparators on a res_high_po ladder, a fully differential folded-cascode OTA with a
switched-capacitor CMFB, and a stage controller in SystemVerilog on sky130_fd_sc_hd. The residue is
4 V_in - k (V_rp - V_rn), k = D - 3, with V_rp = 1.3 V, V_rn = 0.5 V, V_CM = 0.9 V.

With V_Y = V_CM the intra-segment term of the V_drop equation vanishes (Analysis of Capacitor
Mismatch in Segment of MDAC at Pipelined ADC with Merged Capacitor Switching Technique, IEICE
Transactions C, 2012, eq. 5 and 10): the middle level of every segment, on both sides, is V_CM.

## Block diagram

    VINP/VINN -+-> [tgate x8] -> [mcs_array 4+4 C_u] -> XP/XN -> [ota_fc + cmfb_sc] -> VOUTP/VOUTN
               |        bottom plates: [sw3 x6] to VRP/VCM/VRN, [tgate x2] C1 to VOUT
               |        top plates: [topsw x2] to VCM on P1E;  [tgate] VOUTP-VOUTN short on RST
               +-> [strongarm x6] <- taps of [ladder 16 x R_u]      IBIAS -> [bias_gen]
                        | CMP[5:0]
    CLK (16 fs) -> [pincas_ctrl] -> drivers -> P1 P1E LATCH RST P2 SEL[9]; D[2:0], P1_OUT P2_OUT P2E_OUT

| level | file | what |
|---|---|---|
| leaf cells (xschem) | xschem/tgate.sch, sw3.sch, topsw.sch, mcs_array.sch, ota_fc.sch, cmfb_sc.sch, bias_gen.sch, strongarm.sch, flash_phase.sch, ladder.sch | one block a file, each device's size with its reason beside it |
| MDAC core | spice/mdac_core.spice | array, switches, OTA, CMFB, bias, estimated wire loads |
| flash | spice/flash.spice | ladder, phase generator and six sampling comparators |
| stage | spice/pincas_stage.spice | MDAC core, flash, controller (synthesised), switch drivers |
| next-stage load | spice/nextstage_load.spice | half an array with its own sampling gates and top-plate switches |
| controller | rtl/pincas_ctrl.sv, scripts/synth_ctrl.tcl, scripts/ctrl_spice.tcl, ctrl.mk | Yosys onto sky130_fd_sc_hd, then a SPICE netlist of the kit's cells |
| benches | benches/stage.sp, ota_stab.sp, vdrop.sp, flash.sp | plain ngspice decks |
| measurement | meas/rawfile.tcl, residue.tcl, vdrop.tcl | Tcl, reading ngspice raw files; tests in tests/ (tcltest) |

## Results

From the CI run of commit b1b0bac (`.ci/run` on a clean clone, 2026-12-20, 488 s, verdict
SIGNOFF OPEN: everything that failed is on signoff/pending). Every figure below comes from the
**schematic**: the xschem leaf cells with junction areas and estimated wire loads, the controller
as its synthesised netlist of kit cells. Nothing is drawn or extracted yet, and the model is not
built, so the rows that hold on the extracted core are met on the schematic only.

| row | figure | limit | worst | where | from |
|---|---|---|---|---|---|
| residue_tt | stage.residue_err_mv | <= 3 mV | 0.860 mV | tt | schematic |
| residue | stage.residue_err_mv | <= 3 mV (extracted core) | 1.023 mV | fast_hot (0.843 to 1.023 over the four corners) | schematic |
| codes | stage.code_errors | 0 | 0 | every corner | schematic |
| ota_pm | ota_stab.pm_deg | >= 60 deg | 70.1 deg | tt (to 73.3) | schematic |
| ota_cm_pm | ota_stab.cm_pm_deg | >= 45 deg | 83.7 deg | slow_cold (to 91.0) | schematic |
| vdrop | vdrop.err_max_mv, 30 fixed-seed samples | <= 3 mV (extracted core) | 1.857 mV | tt, sample 24 | schematic |
| trip | flash.trip_err_max_mv, 30 samples at tt | <= 40 mV | 12.5 mV | tt, sample 3 | schematic |
| power | stage.power_mw | <= 4 mW | 1.020 mW | tt | schematic |
| sigma_ratio, dnl, missing_codes, agreement | model benches | | not built | | pending |
| ctrl_bench, ctrl_reset, ctrl_drc, ctrl_setup, ctrl_hold | controller benches and flow | | not built | | pending |
| residue_20msps (stretch) | stage.residue_err_mv at fs = 20 MS/s | <= 3 mV | 5.40 mV, missed | tt | schematic |
| sndr (stretch) | model_sndr.sndr_db | >= 59 dB | not built | | pending |
| ota_swing (project's row) | ota_stab.a_swing_db, gain at VCM +- 0.38 V a side | >= 70 dB | 71.7 dB | slow_hot (to 74.1) | schematic |
| trip_corners (project's row) | flash.trip_err_max_mv, 30 samples at each corner | <= 40 mV | 16.5 mV | slow_cold, sample 7 | schematic |

Other figures of the same run, printed by the benches:

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| stage.strobe_skew_ns (LATCH after P1E, budget 0.5 ns) | 0.052 | 0.084 | 0.061 | 0.067 |
| stage.topsw_ron_ohm (budget 2 kOhm at slow_cold) | 351 | 1201 | 741 | 234 |
| stage.power_mw | 1.020 | 0.932 | 0.956 | 1.119 |
| ota_stab.a_dc_db (OTA gain, budget 74 dB at tt, 70 dB elsewhere) | 75.9 | 74.8 | 75.3 | 76.1 |
| ota_stab.ugf_mhz (loop, budget 50 MHz at slow_hot) | 70.3 | 81.3 | 60.2 | 67.4 |
| ota_stab.a_swing45_db (gain at VCM +- 0.45 V a side, budget 70 dB) | 72.7 | 71.1 | 66.8 | 72.4 |

Run time of each bench in that run (wall seconds a run, runs side by side on 8 cores, one
ngspice thread each): stage 218 to 358 s (5 runs: four corners and 20 MS/s), vdrop 25 to 37 s
(30 samples), flash 3 to 7 s (120: 30 samples at each corner), ota_stab 3 to 4 s (4 corners).
The whole of CI took 488 s. CI prints these times on every run (scripts/run_times.tcl).

## Commands

    make          # netlists (xschem), controller synthesis and SPICE, then the stage bench at tt
    make test     # the test command: build, tcltest, then signoff run on each configuration in signoff/

`make test` is what CI (.ci/run) calls. It needs, on PATH: ngspice, xschem, yosys, tclsh (with
tcltest), make, patch, and `signoff`, the project's sign-off command, which the project needs and
does not contain (`signoff help`). The kit is found under $PDK_ROOT (sky130A). The verdict is
signoff's last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which CI prints.

## Status

What is not met or not built yet is listed, with its reason, in signoff/pending. Design failures
met on the way are in doc/failures.md; the review findings and the runs that cover them are in
doc/review.md.
