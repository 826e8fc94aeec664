# Design failures

Each design failure met while building Pincas: what failed, its cause, and the fix.

## Transmission gates dead at mid-rail at slow_cold
- Failed: a first tgate of plain nfet_01v8 (4/0.15) and pfet_01v8 (8/0.15) had 51 kOhm at 0.9 V
  at slow_cold (ss, 1.71 V, -40 C), against the 1 kOhm budget (DC sweep of the gate alone,
  1 mV across, 0.3 to 1.5 V).
- Cause: at -40 C and ss the two thresholds, with body effect at a 0.9 V source, add up to about
  the supply: at mid-rail neither device has overdrive (the same mechanism as review finding R3).
- Fix: LVT devices for every signal switch (tgate, sw3, topsw): nfet_01v8_lvt 10/0.15 with
  pfet_01v8_lvt 20/0.35 gives 0.71 kOhm worst at 0.9 V at slow_cold. Narrower gates where the
  level never sits at mid-rail (sw3's VH and VL gates: 0.5 or 1.3 V).

## OTA wired for positive feedback
- Failed: the first MDAC core and the first ota_stab bench took the summing node XP to the OTA's
  INP; the outputs went to the rails in the first conversion, and Tian's loop gain read +180 deg
  at low frequency.
- Cause: in this folded cascode the INP device folds into the OUTN branch, so OUTP rises with
  INP; C1 from VOUTP back to XP then closes a positive loop.
- Fix: XP to INN, XN to INP (spice/mdac_core.spice, benches/ota_stab.sp). ota_stab fails its
  bench (pm_deg = -999) when the loop gain is not positive at low frequency.

## OTA bias: reference finger widths unlike the devices they copy
- Failed: tail at 183 uA against 150 uA designed, output CM 31 mV low (ota_stab, tt).
- Cause: the bias references used other finger widths and drain voltages than the OTA's devices.
- Fix: whole-finger ratios, cascoded references whose drain voltage matches the copied device.
  A later pass left the tail at 245 uA against 240 uA (reference MNT at 0.21 V of V_DS where the
  tail sits at 0.28 V): fixed by widening MNTC to 24 um.

## Loop UGF short of the budget
- Failed: 51 MHz at tt and 43 MHz at slow_hot against 50 MHz at slow_hot (ota_stab).
- Cause: the real load (next-stage half array through its gates, CMFB caps, C1 in series with
  the array) is about 0.9 pF, not the 0.53 pF first estimated.
- Fix: input devices at 120 uA (tail 240 uA, W = 54 um).

## OTA gain collapsing at full swing at slow_hot
- Failed: 51.5 dB with the outputs at VCM +- 0.38 V at slow_hot (1.71 V, 85 C), then 63.8 dB after
  a first fix, against the 70 dB budget (ota_stab, a_swing_db).
- Cause: the PMOS fold source and cascode had 0.31 V for two devices at an output of 1.28 V and
  went into triode; a wider cascode alone moved the headroom from one device to the other and
  cost 9 deg of phase margin (its C_gs at L = 0.75 um sat on the fold node).
- Fix: fold sources 720/1 and cascodes 100/0.5 for a V_dsat of about 0.1 V, the VBPC diode sized
  for the top of the swing, and cascodes on the input pair (their r_o sat across the fold node):
  71.7 dB at slow_hot. At the VCM +- 0.45 V design target the gain is still 66.8 dB at slow_hot.

## Slow start of the switched-capacitor CMFB
- Failed: the output CM started at 1.73 V and needed about 8 conversions (800 ns) to come within
  10 mV of VCM (vdrop bench, tt): every whole-stage run paid that warm-up on 2,000 transistors.
- Cause: one refresh cap against one fixed cap and 270 fF of sink gate capacitance on CMC: the
  loop forgets its start state by a small fraction a conversion. A first fix with a 5.6 fF
  fixed cap left the first two conversions at the rail and the P1 CM 50 mV high from switch
  charge on the small cap.
- Fix: a two-set CMFB (set A senses in P1 and is refreshed in P2, set B the reverse, 25 fF each,
  50 fF a side) and CMFB sinks at L = 0.5 um (70 fF on CMC): within 0.1 mV of its settled value
  by the third conversion at tt and slow_cold. The benches' warm-up fell from 8 conversions to 3.

## Residue read at the crossing of a switching edge
- Failed: the first stage run at tt read 3.49 mV of residue error, linear in the input.
- Cause: the measurement read V_in at the 50 % crossing of P1E and V_out at the 50 % crossing of
  P2E: at those instants the top-plate switches' charge is in flight, a 2 mV glitch on the input
  pins and a 1 mV glitch on the output as the load's top plates open.
- Fix: meas/residue.tcl and meas/vdrop.tcl read each value as the mean of the 1 ns that ends
  0.5 ns ahead of the edge (the value the edge holds); a tcltest case with 5 mV spikes on both
  edges checks it. The same raw file, read again, gives 1.21 mV.

## Code sequence of the vdrop bench off by one conversion
- Failed: V_drop read -798 mV at two boundaries after the warm-up was shortened to 3.
- Cause: the bench's code table used floor() of time in a B-source; on an exact integer it
  returned one less, so some conversions took the neighbouring code.
- Fix: the code and input tables are pwl() of time, with their steps at the conversion
  boundaries; the code sequence was checked conversion by conversion.

## Comparator: SR latch memory
- Failed: more than 5 mV of hysteresis; the trip search settled on a false +-0.5 mV.
- Cause: the NAND latch loaded the comparator outputs by an amount that depended on its state.
- Fix: two inverters a side between the StrongARM outputs and the NAND latch, the first with a
  low switching threshold.

## Ladder taps moved by kickback
- Failed: 6 to 12 mV of systematic trip error with 1.8 pF a tap (taps moved 10 to 15 mV).
- Fix: 7.2 pF a tap (four MIM units of 30 x 30 um): under 1.2 mV of tap movement a decision.

## Comparator tail switch too wide
- Failed: up to 8.5 mV of trip error at +-0.5 V with a 4 um tail.
- Cause: the fast tail collapse pushed kick current into the 100 ohm source but not the taps.
- Fix: a 0.5 um tail; decisions still under 2 ns at slow_cold.

## Comparator latch stall and offset at slow_cold
- Failed: outputs sat near 0.7 V for about 5 ns close to the trip point with standard-V_T NMOS
  at L = 0.5; offset sigma 7.0 and 7.45 mV at the +-0.5 V thresholds with 6/0.6 inputs.
- Fix: LVT latch pair at L = 0.3; inputs 8/0.6 (5.3 and 6.0 mV).

## Controller: output copies merged by synthesis
- Failed: Yosys merged p1_out with p2, p2_out with p1 and p2e_out with p2e, then put buffers
  between flops and ports (an output off a gate can glitch).
- Fix: every flop that drives a port is kept after proc, and the build checks that each output
  is a flop's Q. A rise-fall difference of dfrtp_1 into 50 fF made LATCH 0.17 ns late against
  P1E: both are dfrtp_2 (0.04 ns).

## Residue at 20 MS/s (stretch row)
- Failed: 5.40 mV against 3 mV at 20 MS/s, tt (stage bench, CI run of b1b0bac), at the two end
  codes, where each output swings 0.38 V in the 18.75 ns that 20 MS/s leaves; the output CM of
  the last conversion sagged to 0.880 V.
- Cause: the gap-tick CM runaway and the starved fold branch above: every P2 started with the
  PMOS cascodes near triode and slewed at 38 uA on one side.
- Fix: the same two repairs. The stretch row reads 0.999 mV at tt on the extracted core
  (CI runs of 228e876 and 506f5b6), the output CM within 62 mV of VCM through every tick. At the crossed
  corner ss_rc_low it gives 4.5 mV and 4 code errors (doc/crossed.md). 20 MS/s is not supported
  (doc/datasheet.md), and the miss is on signoff/pending.

## Output CM running away in the gap ticks
- Failed: the stage bench's output CM ramped from 0.92 to 1.64 V in tick 7 and from 0.93 to
  1.50 V in tick 15 at tt (review S1), and P2 started with the PMOS cascodes near triode.
- Cause: when P1 falls the sampling gates release the bottom plates and their charge
  injection leaves a differential step on the floating summing nodes (137 mV in a vdrop run
  at tt, input -0.5 V). With the outputs shorted by RST the OTA sees that step as a large
  input; with its fold sources (161 uA) below the tail (243 uA) the fold node of one side
  collapsed and its cascode branch turned off, so the PMOS side delivered 161 uA against 80 uA
  of sinks into the shorted outputs. Neither CMFB set sensed in the gaps, and the outputs
  carry only about 0.1 pF there: about 0.1 V/ns.
- Fix: both causes. cmfb_sc's set A senses whenever P2 is low and set B whenever P1 is low,
  so the CM loop is closed in every tick; the fold sources carry 1.2 x the tail. The stage
  bench prints cm_excursion_mv, held to 100 mV by the row cm_excursion.

## Fold current below the tail current
- Failed: 161 uA fold sources under a 243 uA tail (review S2): a full-scale step turned one
  cascode branch off and the outputs slewed at about +123 and -38 uA.
- Cause: a sizing for gain and headroom that never looked at large signals.
- Fix: tail 250 uA, fold sources 300 uA (1.2 x), so each side's branch keeps 50 uA when one
  input device takes the whole tail and both outputs slew at about I_tail / 2. The gain that
  the 3.5 x branch current costs (review T2: about 8 dB at today's sizes) came back from
  fold sources at L = 2 um run at 0.22 to 0.25 V of V_SD (VBPC diode 10 um -> 7 um), NMOS
  cascodes at L = 1 um, and a split sink: 155 uA fixed at L = 2 um off the tail bias and
  20 uA under CMFB control. The step bench prints both slew rates; the row slew_balance holds
  their ratio within 0.8 to 1.25 at every corner.
- Cost: the gain with the outputs at VCM +- 0.45 V a side fell to about 61 dB at slow_hot
  (66.8 dB before), because V_SD(M3) went up; the end codes reach +- 0.38 V, where ota_swing
  holds 70 dB.

## Fold sources beyond the kit's model bins
- Failed: ngspice stopped with "could not find a valid modelname" on a 1,080 um pfet_01v8.
- Cause: the kit's pfet_01v8 bins end at W = 1000 um for one instance.
- Fix: M3 and M4 are three instances (m = 3) of 900 um, 30 fingers each.

## CM loop slowed by the split sink
- Failed: with the CMFB part of the sink at 18/1 um the CM loop's unity gain fell to 6.5 MHz
  (ota_stab) and the output CM needed three conversions to leave the rail at start-up.
- Cause: the CMFB part carries 20 uA instead of 40, and its gate at L = 1 um doubled the
  capacitance on CMC, so the charge divider of the sensing caps fell to 0.2.
- Fix: M9 and M10 at 9/0.5 um (MNS likewise): 15.7 MHz, settled within 25 mV by the third
  conversion at slow_cold and slow_hot (step bench).

## Flash thresholds that followed the input CM
- Failed: with every comparator's input centred on VCM + 50 mV, trip errors of 103.5 mV at the
  +-0.5 V thresholds (flash bench, tt, no mismatch), and four code errors in the stage at an
  input CM of 0.95 V (review finding S5).
- Cause: the two-pair StrongARM compares the currents of its signal pair and its tap pair,
  whose gm differ as soon as their common modes differ.
- Fix: comparators that sample the input on their own capacitors when P1E falls (below).
  Trip errors at VCM +- 50 mV are within 0.5 mV of those at VCM, and the stage at 0.95 V makes
  no code error.

## Sampling comparator with one capacitor a side
- Failed: trip errors of 11.5 to 12.5 mV at +-0.5 V with no mismatch (flash bench, tt), in
  proportion to the threshold; 6.5 mV with four times wider tap switches, 20.5 mV with twenty.
- Cause: after the sample the two bottom plates sit on REFP and REFN, up to 0.5 V apart. The
  LATCH kick on the floating gates passes through the capacitors into switches whose
  resistance and junction capacitance differ at the two levels: the bottom plates dipped 24
  and 13 mV, and the gates moved 10 mV apart during the decision.
- Fix: an input capacitor and a reference capacitor on each gate, every bottom plate taken to
  one level after the sample, so both gates see the same circuit at the decision.

## Tap capacitors too slow for sampling comparators
- Failed: 3.5 mV of trip error in proportion to the threshold with the 7.2 pF tap capacitors
  (flash bench, tt), 0.5 mV without them.
- Cause: the reference capacitors are charged from the taps at the start of every tracking
  phase; 7.2 pF behind 2.4 to 3.9 kOhm of tap resistance is 17 to 28 ns, not settled when
  P1E falls.
- Fix: no tap capacitors. The decisions no longer kick the taps.

## Comparator gates not reset at slow_cold
- Failed: the two gates 1.2 mV apart at the end of P1E (flash bench, slow_cold), where they
  should be equal.
- Cause: a lone LVT NMOS (1/0.15) to VCM, driven by 1.71 V, has almost no overdrive at -40 C
  and did not reset the gates in 37.5 ns.
- Fix: the gates are reset to VDD through a PMOS with the whole supply as gate drive.

## Offset from the hold switches at slow_cold
- Failed: offset sigma 6.4 mV and worst trip error 21.5 mV over 30 samples at slow_cold, with
  the bottom plates held at VCM by LVT transmission gates; a twice wider input pair left the
  worst sample at 21.5 mV.
- Cause: in that sample the input pair gave 5.7 mV of gate offset, and the LATCH kick added
  5.8 mV: the hold switches of one side had about 20 mV more V_T than those of the other, which
  at 0.9 V and -40 C is a large part of their 0.2 V of overdrive, so the kick current dropped
  the two sides' bottom plates by 33 and 27 mV.
- Fix: bottom plates held at VSS through NMOS switches and gates reset to VDD, both with the
  whole supply as drive, so V_T mismatch moves their resistance by about 1 %. Sigma fell to
  about 5 mV, the worst of 30 samples to 14.5 mV at slow_cold.

## Flash bench: time step and the first decision
- Failed: with a 2 ns maximum step the trip errors at slow_hot read 2.5 mV where 0.2 ns read
  0.5 mV, and with no mismatch the first decision, made exactly at the threshold, was flagged
  as undecided (1.8 ns of flag).
- Cause: at the default trtol the step grew too far in a decision, which then resolved a gate
  difference of 0.3 mV the wrong way. The first decision has no imbalance at all when there is
  no mismatch, so it may stay metastable for ns.
- Fix: trtol=3, and the first decision takes the first search step without being checked.

## Summing-node strips over the other side's units
- Failed: the first drawn array (2 x 4: P1 N4 N2 P3 / N3 P2 P4 N1) extracted with 0.32 fF from
  BP3 to XN against 0.03 fF from BP4: segment 3's differential weight 0.23 % low, about 1.8 mV
  of V_drop, and 10.7 fF between XP and XN.
- Cause: in the end columns each summing-node strip crossed a unit of the other side, next to
  its bottom-plate contact.
- Fix: one row of eight (P3 N4 N2 P1 N1 P2 P4 N3), N units turned 180 deg, XP strips north and
  XN strips south, each over its own units only: the four weights agree within 0.012 fF of
  316 fF.

## Top-plate via on the MIM contact
- Failed: Magic's own DRC flagged every via4 on a MIM top-plate contact, although the kit's
  KLayout deck passed.
- Fix: via4 on a metal4 tab just off the contact.

## Couplings into the summing-node bars
- Failed: VOUTN to XN 0.058 fF (the output short's strap beside the XN bar), VINP to XN
  0.026 fF, about 0.004 fF from each local inverted clock net.
- Cause: these lay within Magic's 8 um side halo of the bars.
- Fix: the output short moved west of the bars, the input rails lower in the bank, the banks
  2 um further out: 0.006 fF or less.

## Fold sources too far from a tap
- Failed: 236 LU.3 errors in Magic's full rules (p-diffusion more than 15 um from an n-tap) in
  the drawn M3/M4.
- Cause: the middle of a 30 um finger lies 15.3 um from the tap lines above and below its row.
- Fix: an n-tap column between every two units of those rows.

## Output wiring of the drawn OTA
- Failed: the first extracted OTA lost 16 % of loop UGF (57.9 to 48.6 MHz at tt, ota_stab),
  with 181 fF of wiring on each output.
- Cause: wide metal 2 lanes across every strip of the cascode rows, the two output lanes of the
  NMOS cascode row 0.2 um apart, fold trunks over strips of the other side.
- Fix: 0.5 to 0.6 um lanes spread over each row, the outputs at opposite sides of the M7/M8 row,
  fold trunks over the tap columns: 156 fF a side, 50.5 MHz. Most of what remains is the kit
  device cell's own contact-to-gate coupling.

## Summing nodes unequal in the drawn OTA
- Failed: the extracted INP bus had 1.14 fF to VBN, INN none.
- Cause: INP ran one tap line from the tail rows' VBN gate bus.
- Fix: VSS metal 2 over the tap lines on both sides of the input pair: INP to VBN 0.08 fF.

## Bias references in fingers unlike the OTA's
- Failed: bias_gen's PMOS references redrawn as 15 um fingers (for Magic's LU.3) moved the
  extracted OTA: 584.5 uA against 601 uA, output CM 0.867 V against 0.900 V (ota_stab, tt).
- Cause: at equal bias a 15 um finger carries 3.1 % more current than a 30 um one in the kit's
  model, so the references no longer copied M3/M4.
- Fix: 30 um fingers as M3/M4, three diffusions of ten with well-tap columns between them:
  601.3 uA, 0.8998 V. The same holds for a finger against a multi-finger device: the drawn OTA
  simulated against the schematic bias_gen put its output CM 12 to 47 mV high; the OTA, the
  CMFB and the bias generator are now all simulated extracted.

## CMFB sinks drawn at their old size
- Failed: LVS of mdac_core: XM9/XM10 at 18/1 in the layout, 9/0.5 in the schematic.
- Cause: ota_fc was drawn before M9/M10 (and MNS) went to 9/0.5; the models configuration
  simulated the extraction without comparing it.
- Fix: the sink unit is one 4.5/0.5 finger, two a side; the drawn cells are LVS-checked in
  signoff/mdac_core.toml, and their extraction for simulation is checked against the schematic.

## Sensing cap too close to a bias riser
- Failed: Magic DRC capm.11 in mdac_core, the CMC riser 1.2 um from a sensing cap.
- Fix: cmfb_sc placed 1 um further east.

## Extracted core too slow to simulate
- Failed: one vdrop sample on signoff's extraction of the core took 9 minutes, and ota_stab 3 to
  5 minutes a corner (gmin stepping at every operating point): 30 vdrop samples alone were 4.6
  CPU-hours.
- Cause: Magic's LVS extraction lists every finger as its own device: 937 transistors in the
  core, 644 in the OTA.
- Fix: make pex extracts the drawn cells with Magic's own parallel-device merge (one model
  instance with m fingers, and mult = m so that its mismatch is that of m fingers); signoff
  compares that netlist with the schematic. The same core: 196 devices, 0.79 mV in both, a vdrop
  sample in about a minute with KLU, ota_stab in one.

## Strap loads of the stability bench left at their estimates
- Failed: ota_stab kept the wire loads estimated before the core was drawn (10 fF on each
  summing node, 20 fF on each output, 4 fF on CMC), while the extracted core carries about 40,
  55 and 12 fF outside the OTA's own cell. The loop UGF read 43.4 MHz at slow_hot instead of
  41.1 MHz, and the phase margin about 1 deg low.
- Cause: the bench builds the amplify configuration from the OTA's extraction and schematic
  pieces, so the core's straps between them are in no netlist it reads.
- Fix: the bench's loads are the extracted core's totals on XP, XN, VOUTP, VOUTN and CMC less
  those inside ota_fc's own extraction (make pex, tt).

## Controller decode late at the slow corner
- Failed: the first run of the stock flow (scripts/ctrl_flow.sh) closed with -1.49 ns of setup
  slack at the slow corner (ss, 1.60 V, 100 C) on the path from CMP through the ones count into
  SEL_HI.
- Cause: the flow maps additions onto the kit's full adders (ADDER_MAP_FILE), so the ones count
  became a chain of four fa_2 and ha_4 cells of about 1 ns each, behind the 3 ns that CMP may
  take after LATCH.
- Fix: ADDER_MAP_FILE left empty in flow/ctrl/config.mk, so ABC builds the count and its
  thresholds from plain gates: 0.31 ns of setup slack after routing.

## Summing-node C_p read from a large input step
- Failed: the model's first C_p, from a 0.2 V differential step at the floating top plates, came
  out 229 fF on XP and 398 fF on XN (model_budget, tt), on a core drawn symmetric.
- Cause: a 66 mV step a side takes the OTA's input pair (80/0.5 um LVT) out of its linear range.
  The tail node then moves with the square of the step, and the top plates' CM with it through
  the gates, which reads as unequal capacitance. The top plates' own settling after P1E falls
  was also in the reading.
- Fix: a 50 mV step, less the same interval of a warm-up conversion without the step, and the
  differential share (XP - XN over VINP - VINN) for both sides: 314 fF a side at tt, most of it
  the input pair's gate.

## Sigma ratio pooled over the systematic errors of the boundaries
- Failed: sigma_ratio read 165.8 (sigma of V_drop 71.9 mV at V_Y = V_rp, 0.43 mV at V_CM).
- Cause: the six boundaries' V_drop errors were pooled into one sigma. At V_Y = V_rp the summing
  nodes' CM moves 0.1 V for each segment at V_Y, and through C_p each boundary gets its own
  systematic error, which the pooled sigma counted as spread.
- Fix: each boundary's sigma about its own mean, pooled over the six: 0.510 against 0.432 mV,
  ratio 1.182 against the equation's 1.1726 (0.8 %).

## DNL from a histogram hid a stage that steps back
- Failed: with one DAC unit 11.6 % large, the histogram DNL of the model's 10-bit converter read
  0.999 LSB and no missing code, inside the 1 LSB row.
- Cause: the too-large DAC step makes the output code step back by about 7 codes at that
  boundary. The overlapped codes are hit twice, and a histogram reads that as +1 whatever the
  size of the step back.
- Fix: DNL from code transitions of the same fine ramp, each code's width from the first point
  at or above it to the first at or above the next: the same unit now reads 7.1 LSB, the drawn
  array 0.06 to 0.13 LSB.

## Supply symbols made global
- Failed: the first redrawn leaf schematics took their supplies from xschem's vdd and gnd symbols;
  ota_stab then read pm_deg = -999 with no current in the OTA, and the flash bench trip errors of
  -127.5 mV in every comparator.
- Cause: those symbols make xschem write `.GLOBAL VDD` and `.GLOBAL VSS` into each leaf netlist,
  which joined every block's supplies across a deck, benches' own sources included. Netgen does
  not compare `.GLOBAL` lines, so the connectivity check passed.
- Fix: every supply symbol carries `global=false`, and scripts/compare_schematics.sh fails when a
  dot line differs.

## Flash sample read off the wrong nodes
- Failed: the first aperture run fitted the flash's sampling instant with 26 mV of fit error.
- Cause: it read the sample across comparator 2's input capacitors' bottom plates, which hold it
  for only 0.35 ns between TRK's fall and HLD's rise (HLD then grounds them), less than the
  run's 0.5 ns print step.
- Fix: the sample is read on the comparator's gates (GR - GL) 1 to 4 ns after HLD rises, where
  the decision takes it: fit error 0.13 mV.

## Planted DAC fault drawn in the layout alone
- Failed: a first dac_unit_wide patch drew unit C2p at 9.0 um in the layout script only; the
  model's run was refused before it started, because the extraction no longer matched the
  schematic (xarr/XCP2 area 81 against 72.25).
- Cause: signoff compares every extraction with its schematic before simulating it, so a slip in
  the layout alone is caught by that comparison and never reaches the model.
- Fix: the slip is made in the array's schematic and followed in the layout (build
  `make netlists pex`), as a designer's wrong size would be; dnl then reads 7.16 to 7.31 LSB.

## Layout offset in the drawn comparator
- Failed: the first drawn comparator, extracted and simulated at tt without mismatch, tripped
  about 0.7 mV away from its schematic.
- Cause: OUTL's lane ran beside the LATCH strap (0.9 fF against 0.4 fF on OUTR), and the input
  pair's drains differed by 0.05 fF.
- Fix: VSS metal2 shields either side of the OUTL/OUTR lanes, the tail turned 90 degrees so that
  it is symmetric about the axis, the source buses beside each VSS strap in both rows, and equal
  ends on the drain links. The pair's drains, OUTL/OUTR and GL/GR now match within 5 aF, and the
  extracted cell resolves +-0.1 mV as the schematic does.

## Undecided flag of the flash bench at slow_cold
- Failed: the first run on the extracted flash at slow_cold, without mismatch, failed its search
  (decision_flag_ns = 0.64): comparator 1 in conversion 8, the first decision at VCM + 50 mV,
  split only 4.7 ns after LATCH rose, past the flag's window at 0.65 to 0.85 of a tick.
- Cause: the latch stall at the high input CM (below), met here first.
- Fix: the tail switch (below). The flag now checks the split at 0.85 to 0.95 of the tick, the
  deadline that matters: the controller takes D at edge 8, one tick after LATCH rises, and the
  SR latch and the register's setup need the rest. A comparator that has not decided by then
  still fails the run.

## Extracted phase generator slower than its schematic
- Failed: with the drawn flash_phase, TRK falls 0.61 ns after P1E instead of 0.35 ns, and HLD
  rises after 1.07 ns instead of 0.63 ns (tt, six comparators as load, before the row's straps).
- Cause: 2 to 9 fF of wiring on the internal nodes of the 1/0.5 um delay-chain inverters, as much
  as their gate load, so each stage about doubles its delay.
- Fix: none needed for function: HLD still rises within the 0.9 to 1.6 ns that LATCH, a tick
  later, allows, and the break-before-make gap between TRK's fall and HLD's rise grows from 0.29
  to 0.46 ns. The flash's sampling instant moves later, which the aperture bench measures.

## Raw files with NaN or overwritten data read as numbers
- Failed: meas/rawfile.tcl took NaN or Inf in a binary raw file (and "nan" in an ASCII one), so a
  damaged core run could feed the model; text written over the middle of a binary file's data
  was read as numbers and failed only through a false crossing at t = 1.7e166.
- Fix: non-finite values are refused, and so is a transient whose time runs back
  (tests/core_measure.test). The run-time table also left out command benches, which write no
  run.sp; it now takes a command's header and log.

## Shared drawing procedures misread generated devices
- Failed: draw_geometry read a generated cell saved without a magscale line at half its size
  (nfet_01v8 w 2 l 0.6), and draw_mos took the 0.38 um contacts of a W = 0.5 finger for gate
  pads.
- Cause: Magic writes such a file in 10 nm units, and the strip test was a height threshold.
- Fix: 10 nm units unless the file's magscale says otherwise, and a contact is a source or drain
  strip when it lies within the channel's height.

## Comparator latch stall at the high input CM
- Failed: in the first whole run on the extracted flash, 3 of 120 mismatch draws failed their
  search at slow_cold and slow_hot: in conversion 8, the first decision at VCM + 50 mV, all six
  comparators sat with both latch outputs near 0.7 V and split 5.7 to 5.9 ns after LATCH rose,
  or not before LATCH fell; their other decisions took 2.1 to 3.2 ns.
- Cause: that decision is made at the result of the search at VCM, within 0.5 mV of each trip
  point. With the input CM 50 mV higher the sampled gates sit about 25 mV lower, and the 0.5 um
  tail switch no longer carries the current that takes the latch through its balanced point at
  0.7 V quickly. The narrow tail dates from a comparator that took its input straight from the
  100 ohm source, where a fast tail collapse kicked the source; the sampling comparator's gates
  are its own capacitors.
- Fix: the tail switch widened to 1 um (schematic and layout). The same draw now decides in
  1.6 to 2.5 ns in every conversion, conversion 8 included, and no draw of the four corners
  fails its search.

## Third-order error of the sampled input at the slow corners
- Failed: under the aperture bench's 0.79 V sine at 5/12 of f_s, on the extracted core and
  flash, the MDAC's residues leave 2.40 mV (slow_cold) and 1.64 mV (slow_hot) after the fit of
  one gain, offset and sampling delay, against 0.81 mV at tt and 0.34 mV at fast_hot. The
  stage bench's DC residue error at slow_cold was 0.90 mV on the same core (a whole signoff run
  of pincas.toml before the comparator's tail was widened, which does not touch the MDAC).
- Cause: the twelve errors follow the third harmonic of the input's phase, with both a term
  in vin^2 times the input's slope and one in vin^3 (or vin times the slope squared, which
  twelve points on one sine cannot tell apart); fitted together with the gain and delay they
  leave 0.36 mV at slow_cold. The first is a sampling instant that moves with the input level,
  0.155 ns/V^2 times vin^2 at slow_cold (0.10 ns at full scale) and half that at slow_hot, the
  on-resistance of the bottom-plate sampling gates changing with the level where their overdrive
  is least.
- Fix: none yet. No row judges a sine; the stage keeps every residue inside +-0.8 V in these
  runs. Wider sampling gates or a bootstrapped gate would take it out; both load the input.
