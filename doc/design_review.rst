Design review
=============

Every finding of the reviews, with the case that fails, its severity, the fix, and the run or
test that covers it. The rows' figures are in doc/results.md, which is generated from the CI run
that the README names; a figure given here comes from another run, which is named, and says
whether it comes from the schematic or an extracted layout (the drawn MDAC core or flash,
Magic's extraction with parallel fingers merged, checked against the schematic by signoff's
LVS).

.. list-table::
   :header-rows: 1
   :widths: 8 22 6 24 24 16

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1 flash strobed a tick after the MDAC sampled
     - full-scale Nyquist input: the flash reads 157 mV away from the sample
     - high
     - the comparators sample their own input on the P1E net at its fall, as the MDAC's top
       plates do, and LATCH decides a tick later on the held sample
     - codes row of the stage bench at every corner; ``stage.latch_delay_ns``; the aperture
       bench at the four corners and ``make sine`` (U1)
     - closed: both sample on the P1E net; row codes met at every corner (doc/results.md); the
       worst skew under a near-Nyquist sine is 0.357 ns (tt), and the model with it keeps every
       residue within +-0.8 V with 0.205 V to spare among the conversions whose code it
       changes (U1)
   * - R2 stability bench without an operating point, plain break
     - the .op puts the summing nodes near 0 V and a dead OTA reads a margin
     - high
     - Tian's double injection, bench-only DC paths, bounded prints; the bound reads the OTA's
       own supply current and the output CM, no device probe (review T1)
     - ``ota_stab`` at every corner on the extracted OTA; fault ``ota_cascode_bias_swap``
     - closed: row ota_pm met at every corner (doc/results.md), the OTA's current and output CM
       within the bench's bounds; fault caught by ota_pm
   * - R3 top-plate switch without overdrive at slow_cold
     - plain NMOS at 0.9 V: 20 kOhm, 75 mV of residue error
     - high
     - LVT transmission gate
     - ``stage.topsw_ron_ohm`` at every corner; residue and codes rows
     - closed: within the 2 kOhm budget at every corner (the datasheet gives slow_cold)
   * - R4 next stage sampled on the edge that opened this stage's switches
     - charge of edge 15 on the output as the next stage samples
     - medium
     - P2E falls at edge 14; the load has its own top-plate switch; the residue is read there
     - stage bench at every corner
     - closed: rows residue and codes met at every corner (doc/results.md)
   * - R5 budgets at 3 sigma and exact sums
     - trip worst of 180 draws at 3.6 sigma; residue 3.03 mV
     - medium
     - offset budget 7 mV at slow_cold; gain 70 dB at every corner
     - rows trip, trip_cm, residue, ota_swing
     - closed: rows trip, trip_cm, residue and ota_swing met at every corner (doc/results.md)
   * - R6 CI could not fit
     - 120 trip runs by alterparam; minutes a stage run
     - medium
     - one transient a bench; the drawn cells simulate from an extraction with parallel fingers
       merged (937 transistors of the core become 196 devices)
     - run times printed by CI
     - closed on this machine: CI within its 30-minute aim on 8 cores (README, doc/results.md);
       one flash run a draw and corner now serves both trip rows with 16 decisions (120 runs
       instead of 360), though the extracted flash takes about 1.7 times its schematic's time
       and is still the largest part. A machine three times slower would take past 30 minutes
   * - R7 gate lines coupled into the floating summing nodes
     - 0.02 fF from a switching gate line is 0.5 mV of residue
     - high
     - transmission gates with local inverters; in the layout no clocked net beside or over
       XP/XN, VSS shields, gates and inverters on the far side of the switches
     - row ``coupling`` of ``signoff/mdac_core.toml`` on the extracted core (target 0.005 fF
       differential, each phase with the inverters that follow it, floating metal in series)
     - closed: row coupling met (doc/results.md); the layout fault summing_bar_over_bus (the XP
       bar drawn across the clock bus) is caught by it (U3)
   * - lesser: OTA released open-loop in the gap ticks
     - the OTA starts amplification from a rail
     - low
     - RST shorts the outputs while P2 is low
     - stage bench
     - done
   * - lesser: CMFB start state set by capacitor charge
     - a short warm-up reads residues while the output CM still moves
     - low
     - three warm-up conversions; every conversion's output CM printed
     - stage bench, ``cm_convK_v``
     - closed: every conversion's output CM is printed, and the measured ones are held by row
       cm_excursion (doc/results.md)
   * - second reading: no bench drives the OTA to full swing
     - +-0.4 V a side may collapse the gain unseen
     - medium
     - end inputs +-0.79 V; row ota_swing at +-0.38 V a side
     - ``ota_stab.a_swing_db`` at every corner
     - closed at +-0.38 V: row ota_swing met at every corner (doc/results.md); at the plan's
       +-0.45 V short of 70 dB at slow_hot, on signoff/pending (ota_swing_045)
   * - S1 output CM runs away in the gap ticks
     - 0.92 to 1.64 V in tick 7 at tt
     - high
     - both CMFB sets sense through the gaps (set A while P2 is low, set B while P1 is low);
       fold sources above the tail (S2)
     - row ``cm_excursion`` (stage, every corner, 100 mV); row ``step_cm``
     - closed: row cm_excursion met at every corner (doc/results.md)
   * - S2 fold current below the tail current
     - one cascode branch turns off under a full-scale step, slewing +120 / -40 uA
     - high
     - fold sources 1.2 x the tail, gain recovered by longer devices and a split sink
     - step bench: row ``slew_balance`` (0.8 to 1.25) and ``step_cm`` at every corner
     - closed: rows slew_balance and step_cm met at every corner (doc/results.md)
   * - S3 leaf schematics are netlists in xschem's format
     - the topology can't be read from the schematic view
     - medium
     - the ten leaf cells redrawn (topology placement, wires, ports, size reasons) with a symbol
       each; supply symbols set non-global
     - ``scripts/compare_schematics.sh 41e7e8d`` (netgen, device parameters and dot lines against
       the netlists before the redraw); ota_stab and flash at tt before and after
     - closed: all ten cells match; ota_stab and flash figures unchanged at tt
   * - S4 skew figure measures driver crossings, not sampling instants
     - the MDAC samples about 0.5 ns before P1E's 50 % crossing
     - medium
     - the aperture bench fits each block's sampling instant as a constant delay from P1E's fall
       (the MDAC from its residues, the flash from the sample on a comparator's gates), and the
       difference goes to the model
     - bench ``aperture`` (``signoff sim signoff/pincas.toml aperture --corner X``, outside
       CI), R1's model run
     - closed: measured at the four corners on the extracted core and flash (U1)
   * - S5 flash thresholds follow the input CM
     - +50 mV of input CM moves the +-0.5 V thresholds by 103 mV
     - high
     - sampled comparator input on its own capacitors, compared with the taps from there
     - row ``trip_cm`` (30 samples at every corner, input CM VCM +- 50 mV)
     - closed: row trip_cm met at every corner on the extracted flash (doc/results.md)
   * - T1 device probes void the extracted benches
     - ``@m.xota.xm1`` does not exist in an extracted OTA
     - high
     - probes removed; bounds on bench-level currents; faults patch the layout script and
       rebuild the extraction (``make pex``)
     - ``ota_stab``; faults ``ota_cascode_bias_swap`` and ``ota_inputs_swapped``
     - closed: no @ probe in any bench; both faults caught in CI, with dac_unit_wide (schematic
       and layout, caught by dnl) and ctrl_decode_boundary (RTL, caught by ctrl_bench)
   * - T2 more fold current costs gain
     - 1.2 x the tail at today's sizes costs about 8 dB
     - high
     - fold sources at L = 2 um and 0.22 to 0.25 V, NMOS cascodes at L = 1 um, a split sink
     - row ``ota_swing`` at every corner
     - closed at +-0.38 V: row ota_swing met (doc/results.md); the loop UGF at slow_hot stays
       under the 50 MHz target, on signoff/pending (ota_ugf)
   * - T3 a single-ended model gets the sigma ratio wrong
     - ratio 1.41 instead of 1.1726
     - high
     - the model solves both top-plate equations together, the output CM held at V_CM and the
       summing nodes' CM free
     - known answer in tests/model.test (+1 % on C2p: 4.0 and 4.0 mV at V_Y = V_CM, 7.0 and
       1.0 mV at V_Y = V_rp); row ``sigma_ratio`` at every corner
     - closed: row sigma_ratio met at every corner (doc/results.md), the reference ratio now
       computed from the run's V_rp, V_rn and V_CM
   * - crossed corner ss_rc_low (ss, 1.71 V, 85 C, res and cap low) at 20 MS/s
     - residue 4.51 mV and 4 code errors in the stretch 20 MS/s run
     - low (stretch)
     - none yet: the 10 MS/s rows hold there; a 20 MS/s mode is not designed
     - ``make crossed``, doc/crossed.md (not in CI)
     - open, on signoff/pending (crossed_20msps)
   * - lesser: the stability bench's feedback factor leaves out the OTA's input capacitance
     - ota_stab prints beta 0.234; with the input pair's gate (about 310 fF a side) the feedback
       factor is 0.167, so the gain error at the end codes is 0.78 V / (A beta), 1.48 mV at
       70 dB instead of the 1.23 mV budgeted
     - low
     - none needed: the residue rows hold with it, and the model takes C_p from the core
     - ``model_budget`` (cpar_p_ff, cpar_n_ff); rows ``residue`` and ``agreement``
     - closed: row agreement met (doc/results.md)
   * - lesser: the controller at 320 MHz (the 20 MS/s mode)
     - routed setup slack at the slow corner, 3.125 ns a tick
     - low (stretch)
     - none yet: the comparators' 3 ns of decision fills a whole tick at 20 MS/s, so the tick
       plan needs a wider decision window
     - ``ctrl_flow`` (setup_slack_320_ns, printed only)
     - open, on signoff/pending (crossed_20msps)
   * - U1 the sine run that closes R1 cannot show the skew
     - ``make sine`` printed the worst residue over all conversions, set by the end codes near
       0.784 V at any skew up to about 2.3 ns
     - medium
     - ``make sine`` also prints the worst residue among the conversions whose code the skew
       changed and its margin to 0.8 V; the aperture bench run at the four corners, on the
       extracted core and flash
     - ``make sine``, tests/model.test; bench ``aperture`` at each corner (outside CI)
     - closed: effective sampling instants before P1E's 50 % fall, MDAC and flash:
       0.650 and 1.007 ns at tt (skew -0.357 ns), 1.593 and 1.443 ns at slow_cold
       (+0.150 ns), 1.133 and 1.392 ns at slow_hot (-0.259 ns), 0.481 and 0.725 ns at
       fast_hot (-0.243 ns) (``signoff sim`` of aperture at each corner, commit 231f59f,
       extracted core and flash). The model at the worst skew, -0.357 ns, with ideal blocks
       and every trip error at +40 or -40 mV (``make sine SKEW=-0.357``) keeps every residue
       within +-0.8 V; among the 88 conversions whose code
       the skew changes the worst residue is 0.595 V, 0.205 V inside; at +0.150 ns, 37
       conversions and 0.574 V (doc/model.md gives other skews)
   * - U1, second part: the MDAC's fit error under the sine at the slow corners
     - the aperture bench's fit error after one delay at slow_cold and slow_hot is well above
       the stage's DC residue error there (doc/failures.md, third-order error of the sampled
       input)
     - medium
     - none yet; the cause is recorded with the figures in doc/failures.md
     - bench ``aperture``; a fit of the twelve errors on the input and its slope
     - open: found, not repaired; no row judges a sine
   * - U2 Magic counts each MIM unit's plate overlap twice
     - 7.10 fF from each unit's bottom plate to its own top plate beside the kit's device, whose
       model holds area and perimeter; C_u about 4.5 % high in the core and the model
     - medium
     - scripts/pex_mim.tcl drops the capacitor between a MIM device's two terminals after every
       extraction (12 in the core, 24 in the flash), and the model adds no plate wiring
     - ``make pex`` (it prints what it drops); every extracted bench
     - closed: at tt, before and after on the same netlists with the flash schematic
       (``signoff sim`` of agree, model_budget, ota_stab and stage): the model's C_u 7.10 fF
       (4.5 %) lower, C_p 0.15 fF higher, beta C_u/(4 C_u + C_p) 0.166 to 0.164,
       ratio_err_pct 0.762 to 0.796 %, agreement 0.125 to 0.130 mV, residue 0.940 to 0.963 mV
       (0.999 to 1.041 mV at 20 MS/s); ota_stab's schematic array is unchanged
   * - U3 the coupling row had never been seen to fail
     - a clock rail beside a 1.6 um summing-node bar adds about 0.1 fF, twenty times the row
     - medium
     - layout fault tests/faults/summing_bar_over_bus.patch: the XP bar drawn from the cell's
       west edge, across the metal3 bus of the phase and SEL lines, which the XN bar does not
       cross
     - fault of ``signoff/mdac_core.toml``, built by ``make pex``
     - closed: caught by row coupling (0.0795 fF against 0.005 fF, SELL3 worst, in the fault's
       run; R7)
   * - U4 the measurement that feeds C_p, slew and the core residues had no test
     - a factor 2 in the share moves the agreement by only 0.25 mV
     - medium
     - tests/core_measure.test: a synthetic core run with a known share (0.6), slew and
       residues, half the share and a swapped sign, the slew pick with the steepest conversion
       first and last, a truncated, overwritten, NaN and short raw file; rawfile.tcl now refuses
       non-finite values and a time that runs back
     - tcltest in CI
     - closed
   * - U5 figures typed into four documents
     - README 0.928 mV against the datasheet's 0.9275 mV
     - medium
     - scripts/results.tcl writes doc/results.md (rows, ranges over the corners, run times and
       their one-thread total) from a run's folders; the README keeps the verdicts and the run,
       the datasheet and this table point at the page
     - tests/results.test; ``make results`` after the CI run
     - closed
   * - lesser: ota_stab measured the margin with P2E high only
     - 69.4 against 74.8 deg with the next stage's top plates open (schematic)
     - low
     - the DM loop also in tick 14 (P2E low) and the CM loop also in P1 and the gap ticks, with
       the output short; the rows take the lowest
     - rows ota_pm and ota_cm_pm
     - closed: the lowest DM margin is in tick 14 and the lowest CM margin in the gap ticks, at
       slow_cold, both met (doc/results.md); the bench now makes 12 small-signal runs a corner
       instead of 4, still seconds a run
   * - lesser: merged fingers keep the first finger's junction areas
     - the 20-finger tail gets 145 um2 in the core against 79.75 um2 drawn
     - low
     - with the core's redraw
     - extraction of the core
     - open: the core is redrawn in the next step
   * - lesser: asymmetric routes in the drawn core
     - SN bus beside VBN (58 against 45 fF); VOUTN over the fold array (8.4 against 5.7 fF)
     - low
     - with the core's redraw
     - extraction of the core
     - open: the core is redrawn in the next step
   * - lesser: the layout script's duplicated helpers and the core's empty third
     - two geometry readers, four via helpers, two line helpers; a third of 98,000 um2 empty
     - low
     - the flash's cells share layout/draw.tcl; the core follows with its redraw
     - review of the layout scripts
     - open for the core, which is redrawn in the next step
   * - lesser: the head of the dac_unit_wide fault
     - its layout half is added code, not a slip
     - low
     - the patch's head says that the slip is the schematic's and the layout half follows it
     - fault ``dac_unit_wide``
     - closed
   * - lesser: the sigma-ratio reference typed as sqrt(1.375)
     - a run at other references would be judged against the wrong ratio
     - low
     - computed from the run's V_rp, V_rn and V_CM (eq. 10); model_budget prints it
     - tests/model.test (1.1726 at 1.3, 0.5, 0.9 V and 1.2593 with V_CM at 0.8 V)
     - closed
   * - lesser: the agreement row cannot tell the model from an ideal one
     - an ideal model lies about 0.84 mV from the core, which passes
     - low
     - agree prints the ideal model's error (err_ideal_mv) beside its own
     - bench ``agree``
     - closed: at every corner the ideal model lies several times further from the extracted
       core than the model does (doc/model.md, Results)
   * - lesser: the flash's first draw in the model bench is the nominal circuit
     - doc/model.md called it a draw
     - low
     - called nominal; a search that the flash bench fails now fails the model bench too
     - doc/model.md, model/run.tcl
     - closed
   * - lesser: wording of the documents and names in the code
     - the plan's targets and review IDs given as reasons, facts strung with colons, clipped
       names (ts_all, cnt_nx, rstn_i), size notes as fragments
     - low
     - whole-word names in meas/residue.tcl, meas/rawfile.tcl, the model's core measurement and
       the RTL (synthesis unchanged, fault patch rewritten); ota_fc's notes as whole words with
       SI units; the documents rewritten where this step touched them
     - ctrl_bench, ctrl_reset, the ctrl_decode_boundary fault; xschem netlist of ota_fc
       unchanged byte for byte
     - closed for the files named
   * - flash drawn: benches read the comparators' inner nodes
     - ``xf.xc0.outl`` and ``xdut.xflash.xf.xc2.gl`` do not exist once the flash is extracted
     - medium
     - the comparator brings OUTL, OUTR, GL and GR out as ports; flash_core names them (OUTLn,
       GLn ...) and the layout labels them, with CMPBn and HLD, in the top cell
     - flash and aperture benches on the extracted flash; a node that is not there stops the
       simulation, and a run without its figures fails
     - closed
   * - waveforms of the drawn flash: ladder taps kicked at the start of tracking
     - at P1E's rise the twelve sampling capacitors' bottom plates, held at VSS since the last
       hold, join the taps: a tap moves by up to 230 mV and recovers with a time
       constant of about 5 ns at slow_cold, leaving 0.2 to 0.4 mV at the sample 37.5 ns later
       (flash bench, slow_cold, no mismatch, commit 497906b's extraction); in RATE = 1, with P1E
       one tick long, the same recovery would leave tens of millivolts
     - high for RATE = 1, none at 10 MS/s (the tap errors mostly cancel between REFP and REFN,
       and the trip rows hold)
     - none yet: for the modes step, for example bottom plates released to the taps' own level
       rather than to VSS, or a shorter hold
     - flash bench at 10 MS/s; the RATE = 1 flash run of the modes step
     - open
   * - documents: 20 MS/s at tt, CLK inverter, start-up
     - 20 MS/s, tt: codes registered two off (signoff/pending, crossed_20msps)
     - low
     - datasheet, controller page and pending corrected
     - no run
     - closed; 20 MS/s on pending
