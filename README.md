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

The MDAC core (array, switches, OTA, CMFB and bias) and the flash (ladder, phase generator and
six comparators) are drawn in Magic by Tcl scripts and simulated from their extractions; the
controller is simulated as its synthesised netlist on the kit's cells.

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
| flash | spice/flash.spice, layout/flash_core.tcl with layout/strongarm.tcl, ladder.tcl, flash_phase.tcl and draw.tcl | ladder, phase generator and six sampling comparators; the comparator drawn once and placed six times under its taps (doc/flash_core.png) |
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
LATCH is not timing-critical. LATCH sits in tick 7 and D is registered at edge 8.

## Results

Every row of each configuration in signoff/, with its worst, where and its range over the
corners, is in doc/results.md, which scripts/results.tcl generates from a CI run's folders
(`make results`) together with that run's table of run times. The datasheet (doc/datasheet.md)
describes the stage and its curves. "Extracted" means a drawn block (the MDAC core, the flash)
simulated from its own extraction, with Magic's second count of each MIM unit's plates dropped;
the switch drivers, the controller's cells and the next-stage load stay schematic.

From `.ci/run` on a clean clone of commit 0b81826 (8 cores): 1,519 s, with 8,179 one-thread
seconds in the benches' runs (the faults' reruns are not counted). That is within the 30-minute
aim on this machine. Machines here differ by up to three times; the two runs before it on the
same circuits took 1,426 s (497906b) and 1,900 s (503bbd6, with other work on the machine).

| configuration | verdict | planted faults, each a patch applied to a copy, and what catches it |
|---|---|---|
| signoff/flash.toml | **SIGNOFF PASS** | flash_taps_exchanged (layout): LVS |
| signoff/mdac_core.toml | **SIGNOFF PASS** | ota_inputs_swapped (layout): LVS; summing_bar_over_bus (layout): row coupling |
| signoff/pincas.toml | **SIGNOFF PASS** | ota_cascode_bias_swap (schematic and layout): row ota_pm; dac_unit_wide (schematic and layout): row dnl; ctrl_decode_boundary (RTL): row ctrl_bench |

The flash's two rows (trip at VCM, trip_cm at VCM +- 50 mV) read one run a draw and corner, 16
decisions a comparator: a binary search of 64 to 0.5 mV at VCM, then a four-step window of 4 to
0.5 mV around its result at each offset CM, whose edge fails the run.

The aperture bench (benches/aperture.sp) and the crossed corners (`make crossed`, doc/crossed.md)
are not run by CI; their figures are in doc/design_review.rst (R1, U1) and doc/crossed.md, with
the runs that made them.

## Commands

    make          # netlists (xschem), controller synthesis and SPICE, layout and its extraction, the stage at tt
    make layout   # the drawn MDAC core in build/layout and the flash in build/flash (Magic)
    make pex      # their extractions with parallel fingers merged, in build/pex
    make crossed  # the crossed corners of crossed/crossed.toml, outside CI: doc/crossed.md
    make plot     # doc/mdac_core.png and doc/flash_core.png from the drawn core and flash
    make schematics-png  # doc/*_schematic.png from three of the schematics
    scripts/compare_schematics.sh REV  # each leaf netlist against that of git revision REV (netgen)
    make sine SKEW=0.5   # a near-Nyquist sine through the model, flash strobed SKEW ns late (doc/model.md)
    make plots RUN=build/signoff/pincas/spec  # the datasheet's curves from a signoff run
    make results CILOG=build/ci.log  # doc/results.md from build/signoff and a saved log of .ci/run
    make ctrl_flow  # the controller through the stock OpenROAD flow, as the ctrl_flow bench runs it
    make test     # the test command: build, tcltest, then signoff run on each configuration in signoff/

`make test` is what CI (.ci/run) calls. It needs, on PATH: ngspice, xschem, yosys, magic, netgen,
klayout, iverilog and vvp (Icarus), openroad, tclsh (with tcltest), make, patch, and `signoff`,
the project's sign-off command, which the project needs and does not contain (`signoff help`).
The kit is found under $PDK_ROOT (sky130A) and the kit's stock OpenROAD flow under $FLOW_HOME.
The verdict is signoff's last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which CI prints.

## Status

What is not met or not built yet is listed, with its reason, in signoff/pending. Design failures
met on the way are in doc/failures.md; the review findings and the runs that cover them are in
doc/design_review.rst.
