# Review table

The findings of the plan's design review (design-review.md in the project's shared documents: R1
to R7 and the two lesser ones) and of the second reading of the plan, each with the case that
would fail, the run or test that covers it, and its status. "Schematic" means the figure comes
from a simulation of the xschem leaf cells with estimated wire loads, not from an extracted
layout; the MDAC core is not drawn yet.

| finding | failing case | covered by | status |
|---|---|---|---|
| R1 flash strobed a tick after the sample | full-scale Nyquist input: the flash reads 157 mV away from the sample | `pincas_ctrl` raises LATCH from its own flop on edge 6, the edge where P1E falls, both through buf_4 drivers (spice/pincas_stage.spice); the stage bench prints `strobe_skew_ns`, the worst LATCH-after-P1E delay of its seven conversions, at every corner | schematic, CI run of b1b0bac: 0.052 to 0.084 ns over the four corners (slow_cold worst); the model's near-Nyquist sine waits for the model (signoff/pending: model) |
| R2 stability bench without an operating point, plain break | .op puts the summing nodes near 0 V, a dead OTA reads a margin | benches/ota_stab.sp: Tian's double injection (DM anti-phase at the OTA inputs, CM at CMC), bench-only 1e12 H DC paths to the P2 bias point, bounded prints of input-pair current and output CM (off the bias point prints pm_deg = -999); planted fault tests/faults/ota_cascode_bias_swap.patch | schematic, CI run of b1b0bac: pm_deg 70.1 to 73.3, cm_pm_deg 83.7 to 91.0 over the four corners; the planted fault makes ota_pm fail (faults check passed) |
| R3 top-plate switch without overdrive at slow_cold | plain NMOS at 0.9 V: 20 kOhm, 75 mV of residue error | topsw is an LVT transmission gate (6/0.15 and 12/0.35); the stage bench prints `topsw_ron_ohm` from a closed replica at every corner; residue and codes rows at every corner | schematic, CI run of b1b0bac: topsw_ron_ohm 1201 at slow_cold (budget 2 kOhm), 234 to 741 elsewhere; codes 0 and residue 0.84 mV at slow_cold |
| R4 next stage sampled on the edge that opened this stage's switches | charge of edge 15 on the output as the next stage samples; settling read late | P2E falls at edge 14 (controller), the load (spice/nextstage_load.spice) has its own top-plate switches on P2E_OUT, the residue is read just before P2E_OUT falls at the load (meas/residue.tcl) | schematic, CI run of b1b0bac: residue 0.84 to 1.02 mV over the four corners |
| R5 budgets at 3 sigma, exact sums | trip worst of 180 draws at 3.6 sigma; residue 3.03 mV | flash bench prints each comparator's error (`trip_err0_mv` .. `trip_err5_mv`) and the worst; ota_stab prints `a_dc_db` and `dc_gain_db`; rows trip (30 samples) and residue at every corner | schematic, CI run of b1b0bac: trip 12.5 mV worst of 30 samples at tt, 16.5 mV worst of 30 at each corner (project row trip_corners); a_dc_db 74.8 to 76.1; residue 1.02 mV worst |
| R6 CI could not fit | 120 trip runs by alterparam, minutes a stage run | the flash bench finds all six trip points in one transient (binary search, one step a LATCH cycle); vdrop converts all twelve codes in one transient; the stage bench converts its seven inputs in one transient; run times in the README | done: CI run of b1b0bac took 488 s; each bench's time in the README |
| R7 gate lines coupled into the floating summing nodes (schematic half) | PMOS on VRP and NMOS on VRN: differential edges, 0.48 mV a segment | every reference switch is a transmission gate with local inverters (xschem/sw3.sch), so its N and P gate edges are opposite | schematic half done; the layout half (shielding, extracted coupling of each clocked net to each summing node) waits for the drawn core and is on signoff/pending |
| lesser: OTA released open-loop in the gap ticks | the OTA starts amplification from a rail | RST (not P2, from its own flop) shorts VOUTP to VOUTN through a tgate (spice/mdac_core.spice) | schematic: the stage bench starts every P2 from the shorted outputs; codes and residue met at every corner |
| lesser: CMFB start state set by capacitor charge | too short a warm-up reads residues while the output CM still moves | the stage bench's warm-up (NWARM conversions) and its print of every conversion's output CM (`cm_conv0_v` ..), and of each measured conversion's (`cm0_v` ..) | schematic: two-set CMFB (doc/failures.md); warm-up of 3 conversions; output CM of the seven measured conversions 0.897 to 0.899 V at tt in the CI run of b1b0bac |
| second reading, case 1: no bench drives the OTA to full swing | end inputs of +-0.74 V put +-0.28 V a side on the OTA; at +-0.4 V its gain may collapse while every row passes | the stage bench's end inputs are +-0.79 V (residue +-0.76 V, +-0.38 V a side); ota_stab prints `a_swing_db`, the OTA's gain with its outputs at VCM +- 0.38 V, held to 70 dB by the project's row ota_swing at every corner | fixed on the schematic: a_swing_db 71.7 dB worst (slow_hot) in the CI run of b1b0bac, after a first OTA with 63.8 dB there (doc/failures.md); the plan's +-0.45 V swing budget is still missed at slow_hot (66.8 dB), listed on signoff/pending as ota_swing_045; the agreement bench's inputs follow when the model is built |
