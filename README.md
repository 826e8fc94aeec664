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
| leaf cells (xschem) | xschem/tgate.sch, sw3.sch, topsw.sch, mcs_array.sch, ota_fc.sch, cmfb_sc.sch, bias_gen.sch, strongarm.sch, ladder.sch | one block a file, each device's size with its reason beside it |
| MDAC core | spice/mdac_core.spice | array, switches, OTA, CMFB, bias, estimated wire loads |
| flash | spice/flash.spice | ladder and six comparators |
| stage | spice/pincas_stage.spice | MDAC core, flash, controller (synthesised), switch drivers |
| next-stage load | spice/nextstage_load.spice | half an array with its own sampling gates and top-plate switches |
| controller | rtl/pincas_ctrl.sv, scripts/synth_ctrl.tcl, scripts/ctrl_spice.tcl, ctrl.mk | Yosys onto sky130_fd_sc_hd, then a SPICE netlist of the kit's cells |
| benches | benches/stage.sp, ota_stab.sp, vdrop.sp, flash.sp | plain ngspice decks |
| measurement | meas/rawfile.tcl, residue.tcl, vdrop.tcl | Tcl, reading ngspice raw files; tests in tests/ (tcltest) |

## Results

RESULTS_TABLE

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
met on the way are in docs/failures.md; the review findings and the runs that cover them are in
docs/review.md.
