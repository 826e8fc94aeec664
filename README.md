# Pincas

Pincas is the front 2.5-bit stage of a 10-bit, 10 MS/s pipelined ADC for the receive path of an
optical-link chip, in SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 85 C). It holds a
merged-capacitor-switching (MCS) MDAC whose differential signal ground V_Y is V_CM, a flash of six
sampling StrongARM comparators on a res_high_po ladder, a fully differential folded-cascode OTA
with a switched-capacitor CMFB, and a stage controller in SystemVerilog on sky130_fd_sc_hd. The
residue is 4 V_in - k (V_rp - V_rn), k = D - 3, with V_rp = 1.3 V, V_rn = 0.5 V, V_CM = 0.9 V.

With V_Y = V_CM the intra-segment term of the V_drop equation vanishes (Analysis of Capacitor
Mismatch in Segment of MDAC at Pipelined ADC with Merged Capacitor Switching Technique, IEICE
Transactions C, 2012, eq. 5 and 10): the middle level of every segment, on both sides, is V_CM.

The MDAC core (array, switches, OTA, CMFB and bias) is drawn in Magic by one script and
simulated from its extraction; the flash and the controller are simulated from their schematic
and synthesised netlists.

## Block diagram

    VINP/VINN -+-> [tgate x8] -> [mcs_array 4+4 C_u] -> XP/XN -> [ota_fc + cmfb_sc] -> VOUTP/VOUTN
               |        bottom plates: [sw3 x6] to VRP/VCM/VRN, [tgate x2] C1 to VOUT
               |        top plates: [topsw x2] to VCM on P1E;  [tgate] VOUTP-VOUTN short on RST
               +-> [strongarm x6] <- taps of [ladder 16 x R_u]      IBIAS -> [bias_gen]
                        | CMP[5:0]        [flash_phase] <- P1E
    CLK (16 fs) -> [pincas_ctrl] -> drivers -> P1 P1E LATCH RST P2 SEL[9]; D[2:0], P1_OUT P2_OUT P2E_OUT

| level | file | what |
|---|---|---|
| leaf cells (xschem) | xschem/tgate.sch, sw3.sch, topsw.sch, mcs_array.sch, ota_fc.sch, cmfb_sc.sch, bias_gen.sch, strongarm.sch, flash_phase.sch, ladder.sch, each with its .sym | one block a file, drawn as its topology, each device's size with its reason beside it |
| MDAC core | spice/mdac_core.spice, layout/mdac_core.tcl | the core's schematic (its leaf netlists included) and its Magic script: cells mcs_front, ota_fc, cmfb_sc, bias_gen and the top cell mdac_core |
| flash | spice/flash.spice | ladder, phase generator and six sampling comparators |
| stage | spice/pincas_stage.spice | MDAC core, flash, controller (synthesised), switch drivers |
| next-stage load | spice/nextstage_load.spice | half an array with its own sampling gates and top-plate switches |
| controller | rtl/pincas_ctrl.sv, scripts/synth_ctrl.tcl, scripts/ctrl_spice.tcl, ctrl.mk | Yosys onto sky130_fd_sc_hd, then a SPICE netlist of the kit's cells |
| controller flow | flow/ctrl/, scripts/ctrl_flow.sh | the kit's stock OpenROAD flow at slow and fast, slack at 160 and 320 MHz (doc/pincas_ctrl.md) |
| model | model/pincas_pkg.sv, mcs_stage.sv, model_bench.sv, run.tcl, core.sp, noise.sp | real-number SystemVerilog in Icarus and its block simulations (doc/model.md) |
| benches | benches/stage.sp, ota_stab.sp, step.sp, vdrop.sp, flash.sp, aperture.sp | plain ngspice decks |
| logic benches | benches/ctrl_bench.sv, ctrl_reset.sv, scripts/ctrl_sim.sh | Icarus, against the model's package |
| measurement | meas/rawfile.tcl, residue.tcl, vdrop.tcl, step.tcl, coupling.tcl, aperture.tcl, model.tcl | Tcl; tests in tests/ (tcltest) |
| datasheet | doc/datasheet.md, scripts/plots.py | the reference manual; `make plots` draws its curves from a run |
| crossed corners | crossed/crossed.toml, scripts/crossed.tcl | `make crossed`, outside CI; table in doc/crossed.md |

## Timing

One conversion is 16 CLK ticks (6.25 ns at 10 MS/s).

| signal | high during ticks | role |
|---|---|---|
| P1E | 0-5 | MDAC top plates to VCM, comparator gates reset; its fall at edge 6 samples both |
| P1 | 0-6 | MDAC bottom plates track the input |
| LATCH | 7 | comparators decide on the sample they hold since edge 6 |
| P2, SEL | 8-14 | amplify; D and SEL registered together at edge 8 |
| P2E | 8-13 | next stage's top plates; its fall at edge 14 ends the amplification |
| RST | not P2 | OTA outputs shorted |

The comparators sample on the P1E net itself, so the flash and the MDAC see the same input and
LATCH is not timing-critical. LATCH sits in tick 7 and D is registered at edge 8, a tick later
than the architecture's first plan.

## Results

From `.ci/run` on a clean clone of commit 05a6c80 (8 cores, 3132 s). "Extracted" means that the
drawn MDAC core (array, switches, OTA, CMFB, bias) is simulated from its extraction; the flash,
controller, switch drivers and next-stage load are always schematic, which is why signoff's own
table says "on the schematic" for every pincas row. The datasheet (doc/datasheet.md) gives each
row's least, typical and worst figure.

`signoff run signoff/mdac_core.toml`: **SIGNOFF PASS** (DRC in KLayout and Magic, LVS, PEX, fault
ota_inputs_swapped caught by LVS).

| row | limit | worst | where | netlist |
|---|---|---|---|---|
| vdrop (core alone) | at most 3 mV | 1.833 mV | tt, sample 8 of 30 | extracted |
| coupling | at most 0.005 fF | 0.00117 fF | tt | extracted |
| area | figure | 97,988 um2 | | layout |

`signoff run signoff/pincas.toml`: **SIGNOFF PASS**, every row met and the three planted faults of
this configuration caught.

| row | limit | worst | where | range over corners | netlist |
|---|---|---|---|---|---|
| residue_tt | at most 3 mV | 0.928 mV | tt | | extracted core |
| residue | at most 3 mV | 1.059 mV | fast_hot | 0.882 to 1.059 | extracted core |
| codes | at most 0 | 0 | every corner | | extracted core |
| ota_pm | at least 60 deg | 72.05 deg | tt | 72.05 to 73.66 | extracted OTA, schematic load |
| ota_cm_pm | at least 45 deg | 92.21 deg | slow_cold | 92.21 to 95.00 | extracted OTA, schematic load |
| vdrop | at most 3 mV | 1.829 mV | tt, sample 8 of 30 | | extracted core |
| trip | at most 40 mV | 15.5 mV | tt, sample 9 | 30 samples a corner | schematic |
| sigma_ratio | at most 5 % | 0.857 % | fast_hot | 0.661 to 0.857 | model |
| dnl | at most 1 LSB | 0.125 LSB | every corner | | model, extracted capacitors |
| missing_codes | at most 0 | 0 | every corner | | model, extracted capacitors |
| agreement | at most 1.5 mV | 0.125 mV | tt | | model against the extracted core |
| power | at most 4 mW | 1.561 mW | tt | | extracted core |
| ctrl_bench | at most 0 | 0 failures | | | RTL |
| ctrl_reset | at most 0 | 0 outputs | | | RTL |
| ctrl_drc | at most 0 | 0 violations | | | routed |
| ctrl_setup | at least 0 ns | 0.306 ns | slow | | routed |
| ctrl_hold | at least 0 ns | 0.115 ns | fast | | routed |
| residue_20msps (stretch) | at most 3 mV | 0.999 mV | tt | | extracted core |
| sndr (stretch, estimate) | at least 59 dB | 60.67 dB | tt | | model, noise from .noise |
| ota_swing | at least 70 dB | 70.58 dB | slow_hot | 70.58 to 74.53 | extracted OTA |
| cm_excursion | at most 100 mV | 46.2 mV | fast_hot | 33.2 to 46.2 | extracted core |
| slew_balance | 0.8 to 1.25 | 0.863 | slow_hot | 0.863 to 0.893 | extracted core |
| step_cm | at most 100 mV | 48.1 mV | fast_hot | 24.1 to 48.1 | extracted core |
| trip_cm | at most 40 mV | 16.5 mV | fast_hot, CM -50 mV, sample 9 | 30 samples a corner and CM | schematic |
| ctrl_routed_bench | at most 0 | 0 failures | | | routed netlist |
| ctrl_routed_reset | at most 0 | 0 outputs | | | routed netlist |

Planted faults, each a patch applied to a copy: ota_cascode_bias_swap (schematic and layout)
caught by ota_pm (-999 at every corner); dac_unit_wide (one DAC unit drawn 9.0 um in schematic and
layout) caught by dnl (7.16 to 7.31 LSB); ctrl_decode_boundary (RTL) caught by ctrl_bench (1806
failures); ota_inputs_swapped (layout) caught by LVS in signoff/mdac_core.toml.

The routed controller's setup slack at 320 MHz (the 20 MS/s mode) is -2.819 ns at the slow
corner, a figure that no row judges; it is on signoff/pending with the 20 MS/s miss at a crossed
corner.

Run times in that run (seconds of one thread each, eight at a time):

| configuration | bench | runs | each | total |
|---|---|---|---|---|
| mdac_core | vdrop | 30 | 60 to 104 | 2019 |
| pincas | flash | 360 | 23 to 41 | 12180 |
| pincas | stage | 5 | 578 to 751 | 3147 |
| pincas | vdrop | 30 | 50 to 66 | 1793 |
| pincas | model_budget | 4 | 172 to 184 | 713 |
| pincas | agree | 1 | 70 | 70 |
| pincas | model_sndr | 1 | 77 | 77 |
| pincas | ctrl_flow | 1 | 216 (two threads) | 216 |
| pincas | step | 4 | 28 to 30 | 116 |
| pincas | ota_stab | 4 | 9 to 10 | 39 |
| pincas | ctrl_bench, ctrl_reset | 2 | 1 to 2 | 3 |

CI took 3132 s, over its 30-minute aim: the flash's 360 runs (trip and trip_cm, 30 draws at each
corner and input CM) are still the largest part, and the faults' reruns took 373 s. The two runs
before it (commits 76a33e6 and 0206d8f, the same circuits) took 3122 and 2677 s, with the same
figures to four digits except the stage's at fast_hot, which moved in the fourth digit from run
to run (residue 1.0584 to 1.0586 mV, cm_excursion 46.15 to 46.17 mV). CI's table of run times
lists the deck benches only; the command benches' times above are from their run folders.

The aperture bench (benches/aperture.sp) is not run by CI, since no row uses it. Its figures come
from `signoff sim signoff/pincas.toml aperture --corner tt` on the same netlists: the MDAC samples
0.653 ns and the flash 0.907 ns before P1E's 50% fall (skew -0.254 ns), and the model with that
skew keeps every residue within +-0.8 V (`make sine SKEW=-0.254`, 0.783 V worst).

The crossed corners (`make crossed`, not part of CI) are in doc/crossed.md: every row is met at
10 MS/s at all six; the 20 MS/s stretch misses at ss_rc_low (4.51 mV, 4 code errors).

The layout plot doc/mdac_core.png is generated by `make plot` (scripts/layout_png.py, KLayout).
The schematic plots doc/ota_fc_schematic.png, doc/strongarm_schematic.png and
doc/cmfb_sc_schematic.png are generated by `make schematics-png` (scripts/schematic_png.sh), and
the datasheet's curves (doc/residue.png, dnl.png, loop_gain.png) by `make plots
RUN=build/signoff/pincas/spec` (scripts/plots.py) from this CI run's folders.

## Commands

    make          # netlists (xschem), controller synthesis and SPICE, layout and its extraction, the stage at tt
    make layout   # the drawn MDAC core in build/layout (Magic)
    make pex      # its extraction with parallel fingers merged, in build/pex
    make crossed  # the crossed corners of crossed/crossed.toml, outside CI: doc/crossed.md
    make plot     # doc/mdac_core.png from the drawn core
    make schematics-png  # doc/*_schematic.png from three of the schematics
    scripts/compare_schematics.sh REV  # each leaf netlist against that of git revision REV (netgen)
    make sine SKEW=0.5   # a near-Nyquist sine through the model, flash strobed SKEW ns late (doc/model.md)
    make plots RUN=build/signoff/pincas/spec  # the datasheet's curves from a signoff run
    make ctrl_flow  # the controller through the stock OpenROAD flow, as the ctrl_flow bench runs it
    make test     # the test command: build, tcltest, then signoff run on each configuration in signoff/

`make test` is what CI (.ci/run) calls. It needs, on PATH: ngspice, xschem, yosys, magic, netgen,
klayout, iverilog and vvp (Icarus), openroad, tclsh (with tcltest), make, patch, and `signoff`,
the project's sign-off command, which the project needs and does not contain (`signoff help`).
The kit is found under $PDK_ROOT (sky130A) and the kit's stock OpenROAD flow under $FLOW_HOME. The verdict is signoff's last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Status

What is not met or not built yet is listed, with its reason, in signoff/pending. Design failures
met on the way are in doc/failures.md; the review findings and the runs that cover them are in
doc/design_review.rst.
