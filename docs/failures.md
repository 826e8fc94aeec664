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
