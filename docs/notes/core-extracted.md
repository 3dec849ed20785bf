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
LP/LN 25 fF). "Copy" means the extracted netlist of the named commit with the devices named
changed by hand, run in the same deck: a trace, not a record of the commit.

| | change | result |
|---|---|---|
| 1 | layout: trim units in mirrored row pairs sharing their X rail, shorter DP/DN, drain shields (layout-latch-node-wiring.md, layout-dp-dn-wiring.md) | wiring LP/LN 64 -> 49 fF, DP/DN 26 -> 24 fF; decision ss_cold 0.7 V 2.20 ns; noise ff_hot 0.7 V 1.18 mV (gain at trigger 0.90); trim_range ss_cold and trim_step ss_hot 0.7 V unproven at code 0 |
| 2 | latch cross pMOS 3 -> 6 um (schematic, drawn targets; a 12 um cross nMOS too brought the memory back, 1.25 mV) and VMID bias lowered (R_BIAS L 150 -> 220) | schematic with the drawn targets: decision ss_cold 0.7 V 1.91 ns, range ss_cold 26.0 / 26.6 mV, memory 0.09 / 0.29 mV at full trim; kept |
| 3 | CKL later: kt_clkbuf's delay devices L 0.5 -> 0.7 | trim_range ss_cold proven (31.0 / 31.3 mV, pre-trim offset 3.9 mV nominal); decision ss_cold 0.7 V 2.35 ns; trim_step ss_hot 0.7 V still unproven at code 0; kept |
| 4 | coarse element's off-state pMOS 0.42/0.35 lvt -> 1/0.15 (kt_trim_array, in its n-well island), f917528 | trim_range ss_cold proven: up 30.40, down 30.17, cover 26.38 mV, pre-trim 3.79 mV (2dc00e6: unproven, trip0 trial 2); ss_hot up 40.18, down 40.68, cover 37.70 mV; decision ss_cold 0.7 V 2.52 ns on a copy (2dc00e6: 2.35 ns; the memory had sped the decisions that followed it); kept |
| 5 | latch cross pair lvt: nMOS 8/0.15, pMOS 6/0.15 -> 8/0.35 (three 2.67 um thirds), 9f9dfd2 | decision ss_cold 0.7 V 1.938 ns; trim_step ss_hot 0.7 V 0.610 mV; decision ss_hot 0.9 V 2.12 ns on a copy; kept |
| 6 | latch input pair 8 -> 16 um (two 8 um halves), tail 6 -> 9 um, 2a40925 | decision ss_cold 0.7 V 1.833 ns, ss_hot 1.961 / 1.951 / 1.957 ns at 0.7 / 0.9 / 1.1 V; trim_step ss_hot 0.7 V 0.626 mV; trim_range ss_hot up 32.85, down 33.08 mV; trim_range ss_cold unproven at +K (trip_up trial 2); kept, with 7 |
| 7 | LP/LN reset 4 -> 6 um (two 3 um halves), 6c03e0e | trim_range ss_cold up 22.64, down 21.90, cover 18.23 mV; ss_hot up 31.88, down 32.67 mV; tt up 21.06, down 22.06 mV; decision ss_cold 0.7 V 1.822 ns, ss_hot 0.9 V 1.977 ns, tt 1.1 V 1.577 ns, ff_hot 1.1 V 1.390 ns; trim_step ss_hot 0.7 V 0.504 mV; kept |
| 8 | latch tail 9 -> 16 um (two 8 um halves), b35270a | trim_range (up / down / cover, pre-trim, mV): ss_cold 25.51 / 25.15 / 21.48, 3.67; ss_hot 38.39 / 38.93 / 35.81, 3.12; tt 24.35 / 24.80 / 20.50, 4.30; ff_hot 34.01 / 34.90 / 29.78, 5.12. decision: ss_cold 0.7 V 1.851 ns, ss_hot 1.998 / 1.936 / 1.949 ns at 0.7 / 0.9 / 1.1 V, tt 1.1 V 1.500 ns, ff_hot 1.1 V 1.334 ns. trim_step ss_hot 0.7 V 0.732 mV. supply tt 212.0 uA; kept |

Wiring (`signoff run signoff/keatrip_core.toml`, pex figure and per-net totals of its netlist):

| commit | kt_core.wiring_fF | LP / LN | DP / DN | core_offset tt / ss_cold / ss_hot / ff_hot (mV) |
|---|---|---|---|---|
| 2dc00e6 | 547.7 | 49.18 / 49.51 | 23.67 / 23.78 | 0.31 - 1.19 over the corners |
| f917528 | 548.1 | 49.35 / 49.68 | 23.67 / 23.78 | 0.31 at each |
| 9f9dfd2 | 551.2 | 50.59 / 50.94 | 23.67 / 23.79 | 0.31 / 0.44 / 0.31 / 0.31 |
| 2a40925 | 557.3 | 50.62 / 51.05 | 24.25 / 24.36 | 0.31 / 0.56 / 0.44 / 0.31 |
| 6c03e0e, b35270a | 558.5, 559.3 | 51.25 / 51.67 | 24.25 / 24.36 | 0.31 / 0.44 / 0.31 / 0.31 (b35270a: 0.44 at ff_hot) |

Each commit's `signoff run signoff/keatrip_core.toml` read SIGNOFF PASS (Magic and KLayout DRC
clean, LVS match, the planted layout fault caught by LVS).

## What the traces showed

- **The coarse element's off plate, not the FIA's gain, held the code-0 memory.** Traced in
  trim_range at ss_cold, code 0, on 2dc00e6: the plate BC of the side that fell came back
  through the 0.42/0.35 lvt pMOS so slowly that it was still 215 mV below VDDA at the next CLK
  edge and went on drawing on X through the evaluation; X itself stood 8 mV low. This is the
  plate lag of core-hysteresis.md, grown with the drawn BC (12.8 fF of wiring) from 27-44 mV on
  the schematic. A 1/0.15 regular-Vt pMOS brings BC back in the low phase; the search at code 0
  is proven and the range at ss_cold is 30.4 / 30.2 mV. Widening the gate costs range (BC's
  junctions now follow X), the price core-hysteresis.md named; with the range at 30 mV it is
  paid. A 2/0.15 pMOS read 29.3 / 28.6 mV on a copy.
- **At ss_cold the regular-Vt cross pair did not regenerate until the latch nodes reached
  mid-rail.** At full trim 1 mV past the trip point, LP and LN fell together from CKL to about
  0.9 V (0.5 ns) before |LP - LN| grew, then by a factor of 1.28 per 0.1 ns (a time constant of
  0.4 ns): the pMOS (|Vt| near 0.7 V at -40 C, 1.62 V) barely conducted. Copies of f917528,
  decision ss_cold 0.7 V (worst of four, ns): as drawn 2.52; nMOS lvt 2.33; nMOS 12 um 2.44;
  pMOS 10 um 2.45; input and half the tail 1.5x 2.54; nMOS lvt 12 um 2.23; pMOS lvt 6/0.35 2.10;
  both lvt 1.97; both lvt, pMOS 8/0.35 1.92. Every lvt step cost some range (trip point at +K
  32.3 -> 29.5 mV at 0.7 V): the trim acts while the nodes fall together, and an earlier
  regeneration gives it less time.
- **At ss_hot the common-mode fall set the time.** With the lvt pair, ss_hot 0.9 V read 2.12 ns:
  |LP - LN| stayed near 40 mV for 0.5 ns while LP and LN fell from VDDA to 1.0 V. Copies of
  9f9dfd2 at ss_hot 0.9 V: input and tail 1.5x 1.965 ns; tail 2x 2.05; tail 2x, input 1.5x
  1.951; tail 1.5x, input 2x 1.935. A wider input costs range (input 12 against 16 um at ss_cold
  0.7 V, +K: 29.8 against 27.4 mV); a wider tail adds range (b35270a against 6c03e0e).
- **With the faster latch the loaded node's reset showed at full trim.** 2a40925 at ss_cold, +K:
  after LP (63 units and the coarse element) had fallen it came back with a 0.34 ns time
  constant through the 4/0.15 reset and stood 2.6 mV lower than after LN had fallen when CKL
  rose (differential, at CKL's 10% point); the proof 1 mV past the trip point read the old way.
  Copies: reset 5 um still unproven; 6 um proven (range 22.7 / 22.0 mV); 6 um with a 12 um input
  24.7 / 24.5 mV but 2.02 ns at ss_hot 0.9 V; 6 um with the kick cancel doubled unproven at -K;
  6 um with input and tail 12 um unproven at +K.
- **CKL earlier is not the way back to range.** kt_clkbuf's delay devices back at L = 0.5: on a
  copy of 2a40925 with reset 6 and input 12 um, ss_hot 0.9 V 1.79 ns and the trip point at +K
  50.8 mV against 37.5; on copies of 6c03e0e, ss_cold range 30.9 / 30.7 mV but tt unproven at
  +K (trip_up trial 1): with the lower gain the full-trim memory that is left decides near the
  trip point.

## What is left

At b35270a every run above is met or proven, nominal. On 387336d (the same circuit; notes and
comments since) also: decision ss_cold 1.1 V 1.932 ns, ff_hot 0.7 V 1.327 ns; noise ss_hot
0.7 V 0.541 mV rms (gain at trigger 1.46); trim_polarity ss_hot 3.34 mV. Not run: the 20-sample
trim_range, decision at ss_cold 0.9 V, tt 0.7 and 0.9 V and ff_hot 0.9 V, noise and
trim_polarity at the other corners, trim_spread, hysteresis, cal_vs_normal, calibrate and
hold_drift.

- **Decision time at ss_hot VINN 0.7 V** is 1.998 ns, 2 ps inside the limit, and its slowest
  case (-K, 1 mV below) is 60 ps slower than the other three: a small change anywhere near the
  latch or CKL can put the row back over 2.0 ns. Above 16 um the input and the tail need a
  taller nMOS row in the drawing.
- **Trim range.** The faster latch gave back much of the range: tt 24.35 / 24.80 mV and ss_cold
  25.51 / 25.15 mV nominal, 4.4-5.5 mV above the 20 mV limit, where the 20 samples of 4ef8eb4
  spread about 6.6 mV at ss_cold. The architecture's budget asks 22 mV at the weakest point.
- **Supply current.** 212.0 uA at tt against 186.7 uA for 2dc00e6's core in the same deck
  (limit 150). On copies of b35270a: the 8 um lvt cross pMOS costs 7.2 uA against a 6/0.15
  regular one (204.8 uA), the 16 um input pair and tail 13.0 uA against 8 and 6 um (199.0 uA);
  the rest (reset 6 um, lvt nMOS, the coarse plate's gate) about 5 uA. Each was needed for the
  decision time at ss_cold or ss_hot (traces above); none of it is the clock buffer or VMID.
- **The trim step at ss_hot.** 0.732 mV (limit 0.8): the boundary steps moved by up to 0.7 mV
  between commits (n126-127: 0.244, 0 and 0.732 mV at 2a40925, 6c03e0e and b35270a), so part of
  each step is the memory that is left at full trim, not the unit.
- **The wiring itself** is as before (LP/LN 51 fF, DP/DN 24 fF); a lower DP/DN load (the resets
  beside the input rows) was not tried here. Lowering LP/LN's fixed load would give back range
  and decision time together.

## The merged circuit in the CI run of 7d76a20

With the matched CAL path (core-cal-vs-normal.md) and the input-coupling fix
(core-input-clock-kick.md) merged onto b35270a, the whole sign-off read:

- **Full-trim proofs.** 9 of trim_range's 80 runs stop at a proof trial at +K or -K (tt 2,
  ss_cold 2, ss_hot 2, ff_hot 3), and trim_step at tt 0.7 V (code 62) and ff_hot 0.7 V (code
  -126): the memory left at full trim, the same that input_hysteresis reads (0.406 mV at
  ss_hot, 0.1875 tt, at +/-K). Every proven range is met, 23.35 mV least. Its cause is not
  traced.
- **Decision at ss_hot.** 2.107 / 2.001 / 2.048 ns at VINN 0.7 / 0.9 / 1.1 V against 1.998 /
  1.936 / 1.949 ns on b35270a alone; which of the two merged changes costs the 0.06-0.11 ns was
  not separated by a run.
- **DP/DN common mode at CKL** 63.4 mV at ss_hot, from the 16 um input pair
  (core-fia-cm-at-ckl.md), so the input pair's width now sets two rows against each other.
- **Supply** 211.8 uA at tt (212.0 on b35270a).
