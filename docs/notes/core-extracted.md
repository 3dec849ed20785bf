# core: the extracted core's wiring halves the FIA's gain at CKL

## Failure

With kt_core drawn (layout/kt_core.tcl) and simulated extracted, the wiring on the latch
nodes and the FIA outputs came out far above the schematic's estimates (3 fF on DP/DN, 8 fF on
LP/LN): 26 fF on each of DP and DN and 64 fF on each of LP and LN in the first drawing. The
FIA integrates on DP/DN, so its gain when CKL fires fell from about 2.2 to 0.9 (noise bench,
ff_hot VINN 0.7 V). With so little gain the latch sees about 1 mV at DP/DN for 1 mV at the
input, and its own small imbalances decide:

- the decision at full trim at ss_cold VINN 0.7 V took 2.67 ns (limit 2.0 ns);
- the trip-point searches at code 0 at ss_cold (trim_range) and ss_hot VINN 0.7 V (trim_step)
  were not proven: 1 mV on the other side of the found point read the same way;
- in a traced run (trim_range, ss_cold, code 0) the latch node that fell in the last decision
  started the next cycle 6.1 mV below VDDA, every cycle, and the latch then kept deciding the
  same way until the input was 50 mV or more away: the memory of the reset (see
  core-latch-reset-memory.md) referred through a gain near 1 instead of 2.4.

## Attempts

Each is a `signoff sim` of one bench at one corner, nominal circuit, extracted core unless
noted; the schematic runs use the old wiring estimate raised to the drawn targets (DP/DN 10 fF,
LP/LN 25 fF).

| | change | result |
|---|---|---|
| 1 | layout: trim units in mirrored row pairs sharing their X rail, shorter DP/DN, drain shields (layout-latch-node-wiring.md, layout-dp-dn-wiring.md) | wiring LP/LN 64 -> 49 fF, DP/DN 26 -> 24 fF; decision ss_cold 0.7 V 2.20 ns; noise ff_hot 0.7 V 1.18 mV (gain at trigger 0.90); trim_range ss_cold and trim_step ss_hot 0.7 V unproven at code 0 |
| 2 | latch cross pMOS 3 -> 6 um (schematic, drawn targets; a 12 um cross nMOS too brought the memory back, 1.25 mV) and VMID bias lowered (R_BIAS L 150 -> 220) | schematic with the drawn targets: decision ss_cold 0.7 V 1.91 ns, range ss_cold 26.0 / 26.6 mV, memory 0.09 / 0.29 mV at full trim; kept |
| 3 | CKL later: kt_clkbuf's delay devices L 0.5 -> 0.7 | trim_range ss_cold proven (31.0 / 31.3 mV, pre-trim offset 3.9 mV nominal); decision ss_cold 0.7 V 2.35 ns; trim_step ss_hot 0.7 V still unproven at code 0; kept |

## What is left

The wiring on DP/DN is mostly their length from the input rows to the latch and the reset
devices' drains; on LP/LN it is the units' gate stacks (0.30 fF each), the coarse rows and the
spine, set by the unit design rather than the routing. The next steps are a lower DP/DN load
(the reset switches beside the input rows, smaller kick-cancel devices), a stronger LP/LN
reset in the drawing, and more FIA charge per cycle within the supply budget. The rows that
miss on the extracted core stand in signoff/pending with their figures.
