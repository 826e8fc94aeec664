# Stage controller

pincas_ctrl (rtl/pincas_ctrl.sv) runs one conversion in 16 ticks of CLK. A 4-bit tick counter
sets the next tick's phases, and every output has its own flip-flop, so no phase can glitch.
The stage code D is the ones count of CMP[5:0], which a single bubble moves by one code at most.
D and the nine segment selects are registered together at edge 8 and held for the conversion.
RST_N is asserted asynchronously and released through a two-flop synchroniser. Tick 0 starts on
the third CLK edge after the release.

## Ports

| port | dir | width | what |
|---|---|---|---|
| clk | in | 1 | 16 f_s, to the controller's flip-flops directly; phases change on its rising edge |
| rst_n | in | 1 | asynchronous reset, active low |
| cmp | in | 6 | the flash's SR latches, cmp[0] at the lowest threshold |
| p1e, p1, latch, rst, p2, p2e | out | 1 each | phases, to the switch drivers |
| sel_hi, sel_mid, sel_lo | out | 3 each | segment j of C2..C4 to VRP, VCM or VRN during P2 |
| d | out | 3 | stage code 0..6 |
| p1_out, p2_out, p2e_out | out | 1 each | the next stage's phases (its P1 is this stage's P2) |

In reset every phase is low except RST, the selects are low and D is 3.

## Timing

| signal | high during ticks |
|---|---|
| P1E | 0-5 |
| P1 | 0-6 |
| LATCH | 7 |
| P2, SEL | 8-14 |
| P2E | 8-13 |
| RST | not P2 |

P1_OUT follows P2, P2_OUT follows P1 and P2E_OUT follows P2E.

## Implementation

The stock OpenROAD flow (flow/ctrl/config.mk, flow/ctrl/constraint.sdc) places and routes the
block on sky130hd at 160 MHz and repairs it at two corners: slow (ss, 1.60 V, 100 C) and fast
(ff, 1.95 V, -40 C), both just outside the stage's supply and temperature range. The SDC sets a
5% early and late derate and 0.1 ns of clock uncertainty. The slack is then taken on the routed
design from its own extraction, at both corners in one OpenSTA session.

The flow synthesises the RTL itself. Its Yosys run merges the next-stage phase flops into those
of P2, P1 and P2E, so three ports share a flop through port buffers. The stage's transistor
netlist (make ctrl) keeps one flop a port.

| constraint | value | reason |
|---|---|---|
| cmp input delay | 0.5 to 3.0 ns | LATCH clock-to-q and driver 1 ns, decision under 2 ns at slow_cold |
| output delay | 0 to 1.0 ns | switch drivers and 150 um of wire |
| output load | 25 fF | a buf_8 driver and its wire |
| rst_n | one tick, no hold check | released through the synchroniser |

![routed controller](pincas_ctrl.png)

## Results

From the CI run of 5165683; the signed-off rows with their limits are in doc/results.md.

| figure | value | bench |
|---|---|---|
| mismatches against the model's decode and phases | 0 | ctrl_bench, 549 conversions |
| outputs unknown after reset | 0 | ctrl_reset |
| mismatches of the routed netlist, 50 ps a cell | 0 | ctrl_flow, through ctrl_bench |
| outputs of the routed netlist unknown after reset | 0 | ctrl_flow, through ctrl_reset |
| violations after detailed routing | 0 | ctrl_flow |
| setup slack at 320 MHz, worst corner (slow) | -2.897 ns | ctrl_flow, printed only |
| die | 70 x 70 um | ctrl_flow |
| cell area | 1687 um2 | ctrl_flow |

At 320 MHz (20 MS/s) the routed block misses at the slow corner. The comparators' 3 ns does
not scale with the clock and fills a whole 3.125 ns tick, and the register-to-select paths and
the outputs' 1 ns budget miss as well. A 20 MS/s mode needs the decision window widened in the
tick plan, not only a faster clock. The stage on transistors also takes wrong codes at 20 MS/s
at tt.

## Verification

ctrl_bench (benches/ctrl_bench.sv) imports pincas_pkg and checks every tick against it: each
phase against phases_at, their non-overlap from the outputs alone, D and the selects against
code_of and level. It runs every thermometer code, clean and with a bubble at each position, and
then 500 random codes from a fixed seed. CMP carries a random word outside tick 7, so D and the
selects must take it at edge 8 alone. Every mismatched bit counts as one failure.

ctrl_reset (benches/ctrl_reset.sv) starts with RST_N and CMP unknown, pulls RST_N low, and then
asserts it again in every tick of a conversion, off the clock edge. It looks at every output bit
in reset and each tick after the release, and counts the bits ever found X or Z.

Both run in Icarus through scripts/ctrl_sim.sh, which fails when a bench does not compile, stops
early or prints no figure. The flow script runs them again on its routed netlist, with the kit's
functional cell models at 50 ps a cell, so that the clock tree's buffers cannot race the data. The planted fault tests/faults/ctrl_decode_boundary.patch takes C4 to
VCM at code 2, where it belongs at VRN; ctrl_bench counts 1806 failures with it.
