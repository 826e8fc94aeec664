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
bias) and the flash (res_high_po ladder, six sampling StrongARM comparators and their phase
generator), both drawn in Magic and simulated from their extractions, and the stage controller,
synthesised onto sky130_fd_sc_hd and routed by the kit's stock OpenROAD flow.

![MDAC core layout](mdac_core.png)

![flash layout](flash_core.png)

The flash is one row of six comparators at a 24 um pitch, each under the ladder tap of its own
threshold. The ladder above them is 16 segments with a dummy at each end, symmetric about its
middle, and a bus of six metal4 tracks takes each tap to its two comparators (REFP of one, REFN
of its mirror). The comparator is drawn once, mirrored about its own axis: the GL half west and
the GR half east, the input pair as a cross-coupled quad with dummy fingers, the gate nodes on
the MIM capacitors' top plates with no clocked line beside or over them. The phase generator sits
at the row's west end, where P1E comes in.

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
| CLK | in | 16 f_s, to the controller's flip-flops directly; phases change on its rising edge |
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

The residue is valid from the third conversion after RST_N is released; the CMFB settles during
the first two. After power-up the OTA's bias takes microseconds to settle from IBIAS, so RST_N
should stay low until it has.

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

Both the MDAC and the flash sample on the fall of P1E, and their effective sampling instants
differ by a fraction of a nanosecond. The aperture bench (benches/aperture.sp, outside CI) fits
each instant under a 0.79 V sine at 5/12 of f_s through the whole stage, at the four corners; at
the largest slope of a full-scale Nyquist input (25 mV/ns) each 0.1 ns of skew takes 2.5 mV of
the 100 mV redundancy. The figures, and the model's run at the worst skew (`make sine`), are
in doc/design_review.rst (R1 and U1).

## Performance

Every row of the specification and the project's own rows, over the four corners tt (27 C,
1.8 V), slow_cold (ss, -40 C, 1.71 V, passives high), slow_hot (ss, 85 C, 1.71 V, passives
high) and fast_hot (ff, 85 C, 1.89 V, passives low), are in doc/results.md, with the worst, where
it falls and the range over the corners. That page is generated by scripts/results.tcl from the
CI run that it names, with the run's time. Its last column says what each row simulates: the
whole stage with the core and the flash extracted, a drawn block alone from its extraction, the
model with its parameters from the extracted blocks, or the controller's RTL or routed netlist.
The controller's rows are judged once, their slack the worse of the flow's own slow and fast
corners.

## Area

| block | area (um2) | source |
|---|---|---|
| MDAC core (mdac_core) | 97,988 (454.6 x 215.5 um) | drawn |
| of which: array and switches (mcs_front) | 17,858 (151.6 x 117.8 um) | drawn |
| of which: OTA (ota_fc) | 44,683 (213.9 x 208.9 um) | drawn |
| of which: CMFB (cmfb_sc) | 498 (29.3 x 17.0 um) | drawn |
| of which: bias (bias_gen) | 3,978 (75.0 x 53.0 um) | drawn |
| flash (flash_core) | 16,149 (221.6 x 72.8 um) | drawn |
| of which: six comparators (strongarm) | 7,322 (6 x 24.0 x 50.85 um) | drawn |
| of which: ladder | 2,917 (209.1 x 14.0 um) | drawn |
| of which: phase generator (flash_phase) | 429 (38.9 x 11.1 um) | drawn |
| controller (pincas_ctrl) | 4,900 die (70 x 70 um) | routed by the OpenROAD flow (ctrl_flow); cell area in doc/pincas_ctrl.md |

The OTA takes half the core: each PMOS fold source is three devices of 900 um at L = 2 um (2,700
um in all), for the gain at full swing at slow_hot. The flash's box holds the ladder's full
length over the comparator row and the phase generator beside it; a third of it is empty, where
the ladder's ends overhang the row.

## Power

The stage's power at tt, 1.8 V and 10 MS/s, from VDD, the references, VCM and IBIAS, is the row
power in doc/results.md. Its parts, from the same CI run (commit 0b81826):

| block | power at tt (mW) | source |
|---|---|---|
| OTA (601 uA from VDD) | 1.082 | ota_stab bench, extracted OTA |
| six comparators and the phase generator | 0.036 | flash bench, extracted flash, mean of 30 draws |
| ladder (53.4 uA from VRP to VRN) | 0.043 | flash bench |
| bias, CMFB, controller, switch drivers and reference charge | 0.416 | the stage's power less the three above |

The specification allows 4 mW; the design target for the whole stage was 2.5 mW.

## Changes against the published original

The published original is S. Yoo, J. Park, S. Lee, U. Moon, "A 2.5-V 10-b 120-Msample/s CMOS
pipelined ADC based on merged-capacitor switching", IEEE TCAS-II, vol. 51, no. 5, May 2004. The
table lists what this stage changes, and why. Where the original's own choice is not taken from
that paper here, the left column says so.

| item | original | Pincas | reason |
|---|---|---|---|
| supply | 2.5 V | 1.8 V (1.71 to 1.89 V) | the kit's core devices; the OTA keeps +-0.38 V a side of swing at 1.71 V |
| conversion rate | 120 MS/s | 10 MS/s; 20 MS/s is not supported (codes can be registered two off at tt) | the receive path's rate; 37.5 ns of amplification leaves the residue rows met with a 41 to 54 MHz loop |
| devices | 2.5 V CMOS | sky130 1.8 V nfet/pfet, LVT devices in every signal switch and the OTA's input pair | at ss, -40 C and 1.71 V a plain transmission gate has no overdrive at mid-rail (51 kOhm at 0.9 V) |
| signal ground V_Y | V_rp on the p side and V_rn on the n side | V_CM | the intra-segment term of V_drop vanishes, so sigma(V_drop) falls by 1/1.1726 and the unit can be about 30% smaller at equal missing-code risk (eq. 13) |
| capacitors | not taken from the paper | cap_mim_m3_1, 8.5 x 8.5 um units (about 157 fF at tt), each its own instance, 1 x 8 common centroid in a ring of 22 dummies | the kit's MIM mismatch of 0.47 %um gives sigma(V_drop) of 0.43 mV at V_Y = V_CM, inside the 3 mV row with the gain error; kT/C stays under the 10-bit LSB |
| DAC switches | two reference levels at each bottom plate besides the input | three levels (VRP, VCM, VRN), each an LVT transmission gate with its own inverter | V_Y = V_CM makes V_CM a DAC level; local inverters keep the gate edges' charge off the summing nodes |
| top-plate switch | not taken from the paper | LVT transmission gate to VCM on P1E, 1.2 kOhm at slow_cold | a plain NMOS at 0.9 V has about 0.8 V of threshold at slow_cold (20 kOhm) |
| comparators | not taken from the paper | StrongARM sampling its own input and tap on MIM capacitors at P1E's fall, on a 16-segment res_high_po ladder | the threshold no longer follows the input CM, and the flash samples on the same edge as the MDAC |
| clocking | not taken from the paper | one 16 f_s clock, a 16-tick counter, every phase registered, non-overlap ticks 7 and 15 | registered phases cannot glitch; the gap ticks keep the OTA reset and the CM loop closed |
| amplifier | not taken from the paper | NMOS-input folded cascode, fold sources 1.2 x the tail, switched-capacitor CMFB in two sets | no cascode branch turns off in a full-scale step, and the CM loop is closed in every tick |

## Curves

The curves are from the CI run of commit 0b81826. Residue against input across the full scale
at tt: the model with that run's tt block parameters (line) and the whole stage on transistors,
with the core and the flash extracted, at the seven bench inputs (points).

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

- doc/results.md: every row's figures and the run times of the CI run it names (generated).
- doc/model.md: the real-number model, its parameters and benches.
- doc/pincas_ctrl.md: the controller, its flow and its benches.
- doc/design_review.rst: review findings and the runs that cover them.
- doc/crossed.md: the crossed corners, outside CI.
- doc/failures.md: design failures met while building the stage.
