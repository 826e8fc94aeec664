# Pincas datasheet

Pincas is the front 2.5-bit stage of a 10-bit, 10 MS/s pipelined ADC in SKY130 (sky130A) at
1.8 V. It samples a differential input of +-0.8 V, resolves it into one of seven codes with a
six-comparator flash, and amplifies the residue 4 V_in - k (V_rp - V_rn), k = D - 3, onto the
next stage's sampling capacitors. The MDAC uses merged capacitor switching (MCS): four equal unit
pairs all sample the input, one pair closes the OTA's feedback and the other three form a
three-level DAC. The signal ground V_Y of the DAC is V_CM, which takes the intra-segment term out
of the code-boundary error V_drop (Analysis of Capacitor Mismatch in Segment of MDAC at Pipelined
ADC with Merged Capacitor Switching Technique, IEICE Transactions C, 2012, eq. 5 and 10).

The IP contains the MDAC core (array, switches, folded-cascode OTA, switched-capacitor CMFB and
bias), drawn in Magic and simulated from its extraction; the flash (res_high_po ladder, six
sampling StrongARM comparators and their phase generator), simulated from its schematic; and the
stage controller, synthesised onto sky130_fd_sc_hd and routed by the kit's stock OpenROAD flow.

![MDAC core layout](mdac_core.png)

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.71 | 1.8 | 1.89 | V |
| temperature | -40 | 27 | 85 | C |
| VRP | | 1.3 | | V |
| VRN | | 0.5 | | V |
| VCM | | 0.9 | | V |
| IBIAS (sunk by the stage) | | 20 | | uA |
| input common mode | 0.85 | 0.9 | 0.95 | V |
| input, differential | -0.8 | | 0.8 | V |
| CLK (16 f_s) | | 160 | | MHz |

## Ports

| port | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one ground |
| VINP, VINN | in | differential input, sampled at the fall of P1E |
| VRP, VRN, VCM | in | references and common mode |
| IBIAS | in | 20 uA into an NMOS diode in bias_gen |
| CLK | in | 16 f_s, through a kit inverter |
| RST_N | in | controller reset, active low, released through a two-flop synchroniser |
| VOUTP, VOUTN | out | residue, valid at the fall of P2E_OUT |
| D[2:0] | out | stage code 0 to 6, held one conversion |
| P1_OUT, P2_OUT, P2E_OUT | out | the next stage's phases |

## Timing

One conversion takes 16 ticks of CLK (6.25 ns at 10 MS/s). Every phase leaves its own register.

| signal | high during ticks | function |
|---|---|---|
| P1E | 0 to 5 | top plates of the MDAC and the comparators' gates to their reset levels; the fall at edge 6 samples both |
| P1 | 0 to 6 | bottom plates track the input; CMFB capacitors refreshed |
| LATCH | 7 | comparators decide on the sample they hold |
| P2, SEL | 8 to 14 | C1 to the output, C2 to C4 to VRP, VCM or VRN by the code |
| P2E | 8 to 13 | the next stage's top plates; the fall at edge 14 ends amplification (37.5 ns) |
| RST | whenever P2 is low | OTA outputs shorted |

Switch table (p side; the n side takes VRP and VRN the other way round):

| D | C2 | C3 | C4 | residue |
|---|---|---|---|---|
| 6 | VRP | VRP | VRP | 4 V_in - 3 V_ref |
| 5 | VCM | VRP | VRP | 4 V_in - 2 V_ref |
| 4 | VCM | VCM | VRP | 4 V_in - V_ref |
| 3 | VCM | VCM | VCM | 4 V_in |
| 2 | VCM | VCM | VRN | 4 V_in + V_ref |
| 1 | VCM | VRN | VRN | 4 V_in + 2 V_ref |
| 0 | VRN | VRN | VRN | 4 V_in + 3 V_ref |

The comparator thresholds are +-0.1, +-0.3 and +-0.5 V differential, which leaves +-100 mV of
redundancy for the back end's digital correction.

Sampling instants, from the aperture bench (`signoff sim signoff/pincas.toml aperture --corner tt`,
not part of CI; a 0.79 V sine at 5/12 of f_s through the whole stage, extracted core, flash
schematic): the MDAC samples 0.653 ns and the flash 0.907 ns before the
50% fall of P1E, so the flash decides on an input 0.254 ns earlier than the MDAC holds. At the
largest slope of a full-scale Nyquist input (25 mV/ns) this is 6.4 mV of the 100 mV redundancy.
The model run with this skew, the tt block parameters and every trip error at the 40 mV limit
(`make sine SKEW=-0.254`) keeps every residue within the next stage's +-0.8 V (worst 0.783 V over
4,096 conversions).

## Performance

Every row of the specification, over the four corners tt (27 C, 1.8 V), slow_cold (ss, -40 C,
1.71 V, passives high), slow_hot (ss, 85 C, 1.71 V, passives high) and fast_hot (ff, 85 C,
1.89 V, passives low). Every figure is from the CI run of commit 05a6c80 (`.ci/run` on a clean
clone, SIGNOFF PASS). Rows with mismatch samples give their least and worst sample, and the worst
at tt. The controller's rows are judged once, their slack the worse of the flow's own slow and fast
corners. "Extracted" means that the drawn MDAC core is simulated from its own extraction, while
the flash, the switch drivers, the controller's cells and the next-stage load stay schematic;
signoff's own table labels every such run "on the schematic".

| row | limit | min | tt | max | unit | source |
|---|---|---|---|---|---|---|
| residue_tt | at most 3 | 0.9275 | 0.9275 | 0.9275 | mV | extracted core |
| residue | at most 3 | 0.8823 | 0.9275 | 1.059 | mV | extracted core |
| codes | at most 0 | 0 | 0 | 0 | codes | extracted core |
| ota_pm | at least 60 | 72.05 | 72.05 | 73.66 | deg | extracted OTA |
| ota_cm_pm | at least 45 | 92.21 | 94.45 | 95 | deg | extracted OTA |
| vdrop | at most 3 | 0.4226 | 1.829 | 1.829 | mV | extracted core, 30 mismatch draws |
| trip | at most 40 | 4.5 | 15.5 | 15.5 | mV | schematic, 30 mismatch draws a corner |
| sigma_ratio | at most 5 | 0.661 | 0.762 | 0.857 | % | model |
| dnl | at most 1 | 0.125 | 0.125 | 0.125 | LSB | model, extracted capacitors |
| missing_codes | at most 0 | 0 | 0 | 0 | codes | model, extracted capacitors |
| agreement | at most 1.5 | 0.1252 | 0.1252 | 0.1252 | mV | model against the extracted core |
| power | at most 4 | 1.561 | 1.561 | 1.561 | mW | extracted core |
| ctrl_bench | at most 0 | 0 | 0 | 0 | failures | RTL |
| ctrl_reset | at most 0 | 0 | 0 | 0 | outputs | RTL |
| ctrl_drc | at most 0 | 0 | 0 | 0 | violations | routed |
| ctrl_setup | at least 0 | 0.306 | 0.306 | 0.306 | ns | routed |
| ctrl_hold | at least 0 | 0.115 | 0.115 | 0.115 | ns | routed |
| residue_20msps | at most 3 (stretch) | 0.9992 | 0.9992 | 0.9992 | mV | extracted core |
| sndr | at least 59 (stretch) | 60.67 | 60.67 | 60.67 | dB | model, noise from .noise (estimate) |
| ota_swing | at least 70 | 70.58 | 74.53 | 74.53 | dB | extracted OTA |
| cm_excursion | at most 100 | 33.21 | 35.04 | 46.17 | mV | extracted core |
| slew_balance | at least 0.8 and at most 1.25 | 0.863 | 0.893 | 0.893 |  | extracted core |
| step_cm | at most 100 | 24.12 | 32.38 | 48.11 | mV | extracted core |
| trip_cm | at most 40 | 4.5 | 15.5 | 16.5 | mV | schematic, 30 draws a corner and CM |
| ctrl_routed_bench | at most 0 | 0 | 0 | 0 | failures | routed netlist |
| ctrl_routed_reset | at most 0 | 0 | 0 | 0 | outputs | routed netlist |

## Area

| block | area (um2) | source |
|---|---|---|
| MDAC core (mdac_core) | 97,988 (454.6 x 215.5 um) | drawn |
| of which: array and switches (mcs_front) | 17,858 (151.6 x 117.8 um) | drawn |
| of which: OTA (ota_fc) | 44,683 (213.9 x 208.9 um) | drawn |
| of which: CMFB (cmfb_sc) | 498 (29.3 x 17.0 um) | drawn |
| of which: bias (bias_gen) | 3,978 (75.0 x 53.0 um) | drawn |
| flash | about 9,000 | estimate: 24 MIM capacitors of 7 x 7 um, 16 resistors of 2.85 x 7.5 um and 286 small transistors, with wiring; not drawn |
| controller (pincas_ctrl) | 4,900 die (70 x 70 um), 1,670 of cells | routed by the OpenROAD flow (ctrl_flow) |

The OTA takes half the core: its PMOS fold sources are 900 um wide at L = 2 um, for the gain at
full swing at slow_hot.

## Power

| block | power at tt (mW) | source |
|---|---|---|
| whole stage (VDD, references, VCM and IBIAS sources) | 1.561 | stage bench, extracted core, CI run of 05a6c80 |
| OTA (601 uA from VDD) | 1.082 | ota_stab bench, extracted OTA |
| six comparators | 0.024 | flash bench, schematic |
| ladder (52.2 uA from VRP to VRN) | 0.042 | flash bench, schematic |
| bias, CMFB, controller, switch drivers and reference charge | 0.413 | the stage's total less the three above |

The specification allows 4 mW; the plan's budget for the whole stage was 2.5 mW.

## Changes against the published original

The published original is S. Yoo, J. Park, S. Lee, U. Moon, "A 2.5-V 10-b 120-Msample/s CMOS
pipelined ADC based on merged-capacitor switching", IEEE TCAS-II, vol. 51, no. 5, May 2004. The
table lists what this stage changes, and why. Where the original's own choice is not taken from
that paper here, the left column says so.

| item | original | Pincas | reason |
|---|---|---|---|
| supply | 2.5 V | 1.8 V (1.71 to 1.89 V) | the kit's core devices; the OTA keeps +-0.38 V a side of swing at 1.71 V |
| conversion rate | 120 MS/s | 10 MS/s (20 MS/s as a stretch at tt) | the receive path's rate; 37.5 ns of amplification leaves the residue rows met with a 41 to 54 MHz loop |
| devices | 2.5 V CMOS | sky130 1.8 V nfet/pfet, LVT devices in every signal switch and the OTA's input pair | at ss, -40 C and 1.71 V a plain transmission gate has no overdrive at mid-rail (51 kOhm at 0.9 V) |
| signal ground V_Y | V_rp on the p side and V_rn on the n side | V_CM | the intra-segment term of V_drop vanishes, so sigma(V_drop) falls by 1/1.1726 and the unit can be about 30% smaller at equal missing-code risk (eq. 13) |
| capacitors | not taken from the paper | cap_mim_m3_1, 8.5 x 8.5 um units (about 157 fF at tt), each its own instance, 1 x 8 common centroid in a ring of 22 dummies | the kit's MIM mismatch of 0.47 %um gives sigma(V_drop) of 0.43 mV at V_Y = V_CM, inside the 3 mV row with the gain error; kT/C stays under the 10-bit LSB |
| DAC switches | two reference levels at each bottom plate besides the input | three levels (VRP, VCM, VRN), each an LVT transmission gate with its own inverter | V_Y = V_CM makes V_CM a DAC level; local inverters keep the gate edges' charge off the summing nodes |
| top-plate switch | not taken from the paper | LVT transmission gate to VCM on P1E, 1.2 kOhm at slow_cold | a plain NMOS at 0.9 V has about 0.8 V of threshold at slow_cold (20 kOhm) |
| comparators | not taken from the paper | StrongARM sampling its own input and tap on MIM capacitors at P1E's fall, on a 16-segment res_high_po ladder | the threshold no longer follows the input CM (S5), and the flash samples on the same edge as the MDAC (R1) |
| clocking | not taken from the paper | one 16 f_s clock, a 16-tick counter, every phase registered, non-overlap ticks 7 and 15 | registered phases cannot glitch; the gap ticks keep the OTA reset and the CM loop closed |
| amplifier | not taken from the paper | NMOS-input folded cascode, fold sources 1.2 x the tail, switched-capacitor CMFB in two sets | no cascode branch turns off in a full-scale step (S2), and the CM loop is closed in every tick (S1) |

## Curves

Residue against input across the full scale at tt: the model with this run's tt block parameters
(line) and the whole stage on transistors with the extracted core at the seven bench inputs
(points).

![residue](residue.png)

DNL of the 10-bit converter built from this stage (model, tt block parameters, the unit
capacitors as extracted, without mismatch) and an ideal 8-bit back end with digital correction.

![dnl](dnl.png)

Differential loop gain of the extracted OTA in the amplify configuration (feedback array and
next-stage load), tt, by Tian's method.

![loop gain](loop_gain.png)

The plots are made by `make plots` (scripts/plots.py) from the run folders of a `signoff run`;
they need matplotlib, which `make plots` installs in a virtual environment under build/.

Schematics of the OTA, the comparator and the CMFB, from xschem (`make schematics-png`):

![ota_fc](ota_fc_schematic.png)

![strongarm](strongarm_schematic.png)

![cmfb_sc](cmfb_sc_schematic.png)

## Further pages

- doc/model.md: the real-number model, its parameters and benches.
- doc/pincas_ctrl.md: the controller, its flow and its benches.
- doc/design_review.rst: review findings and the runs that cover them.
- doc/crossed.md: the crossed corners, outside CI.
- doc/failures.md: design failures met while building the stage.
