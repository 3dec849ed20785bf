# core: memory of the last decisions in the trip point

## Failure

The sign-off run of 8bace27 read input_hysteresis (trip point after ten decisions of each sign,
code 0, project limit 0.1 mV, design review R2) at 0.23 mV tt, 0.32 mV ss_cold, 0.43 mV ss_hot
and 0.29 mV ff_hot. Part of that was the bench and part the circuit, and the bench looked at
code 0 only, where the largest memory is not.

All runs below are `signoff sim` of one bench at one corner, nominal circuit. The trace was done
on a copy of commit ab8f667 (schematic netlists unchanged from 8bace27); a circuit variant names
what was changed in the copy's netlists. The last table is on commit 255a42b.

## The bench's share

The old bench held the input at +/-20 mV for ten cycles and stepped it to the trial value 1.55 ns
before the judged edge. Through 1 kOhm into the input's capacitance (a step response of
tau = 0.32 ns at tt) 1.2% of the step was still unsettled at the edge (0.25 mV of 20 mV at the
pins, about 0.1 mV over the FIA's integration), always on the side of the pre-step. The trip
point after ones therefore read low and the one after zeros high: a memory of the source, not
of the comparator. At ss_hot even 2.6 ns of settling left 0.14% of the step (0.055 mV between
the two pre-step signs at the edge), so a 20 mV pre-step is too large at any timing that keeps
the ten decisions right before the trial.

Code 0, ab8f667:

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| old: +/-20 mV, step 1.55 ns before the edge | 0.229 | 0.320 | 0.427 | 0.290 |
| +/-20 mV, step 2.6 ns before the edge | 0.015 | 0.183 | 0.183 | not run |
| mended: 3 mV beyond the plain trip point, step 2.85 ns before the edge | 0 | 0.172 | 0.172 | 0 |

The old bench's row is from the sign-off run (tt was rerun here and gave the same 0.229 mV).
At tt and ff_hot the whole figure was the bench.

## The bench as mended (benches/hysteresis.py)

- The input moves at 2.2 ns into the cycle, after the latch has decided, so each step settles
  for 2.85 ns before the judged edge. TRIP read at that point still holds the previous cycle's
  decision, so each trial is read one cycle later, and its ten decisions of one sign come right
  before it.
- The ten decisions sit 3 mV beyond the plain trip point and outside the +/-2 mV search bracket,
  so they keep their sign wherever the trip point moves inside it; the step to each trial leaves
  under 3 uV unsettled. A trip point that moves more than 1.5 mV rails the search and fails the
  run, and every search proves its decisions 1 mV either side with the same history.
- Codes 0, +K and -K, because a part runs at whatever code it accepted and the loaded latch node
  holds the largest memory. The figure is the largest magnitude; each code's figure is printed
  with its sign (after zeros minus after ones: positive when the last decisions pull the trip
  point their own way).
- One run of 992 cycles a corner (0.32-0.34 s per cycle), against 339 before.

Mended bench, ab8f667 (mV). On ab8f667 the bench ran in an earlier form: the same searches in
two ngspice runs (695 cycles), before the searches had proof trials.

| code | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 | 0 | 0.172 | 0.172 | 0 |
| +K | -0.047 | 1.250 | 0.672 | -0.125 |
| -K | 0.047 | 1.438 | 0.859 | -0.063 |

## The circuit's share

Node voltages were compared at the judged edge after ten decisions of each sign, at the trip
point, with settled 3 mV pre-steps:

- **The coarse element's off plate.** With the coarse element off, its bottom plate BC is shorted
  to X by a minimum lvt gate (pMOS 0.42/0.35, nMOS 0.42/0.15). When X falls in a decision BC
  follows; in reset it must come back through that gate while the MIM and MC_C0/1 tie it to X,
  a time constant of about a nanosecond at the slow corners. At the next edge BC still lagged X
  by 44 mV at ss_hot, 27 mV at ss_cold and 1.5 mV at tt when that side had fallen, and during
  the evaluation the gate's current pulls X down, so the same side tends to fall again. This is
  the code-0 memory at the slow corners (0.17 mV), and it is still there at 255a42b.
- **The loaded latch node's reset.** At +K, LP carries the coarse element and 63 units (about 2.9
  times its own capacitance), and the 2/0.15 reset pMOS did not bring it back to VDDA in the low
  phase: at ss_hot LP was 52 mV below VDDA at the next edge after it had fallen. This was the
  full-trim memory at the slow corners. The same cause was found apart and mended in commit
  e18bc90 (docs/notes/core-latch-reset-memory.md): reset 4/0.15, inner reset 1.5/0.15.
- **Unresolved decisions at ss_cold.** At ss_cold the latch took 2.2-2.5 ns to resolve within
  0.1 mV of the trip point at code 0, and some judged decisions had |LP - LN| below 0.8 V when
  CLK fell. The SR latch then keeps the previous decision: a memory as wide as that window, about
  0.1 mV. With the coarse plate mended (gate widened, below) ss_cold still read 0.105 mV at
  code 0, and a sweep showed TRIP following the history only where the latch had not resolved.
- **A remainder of the other sign at full trim.** With the resets mended the last decisions push
  the trip point away from their own side by 0.03-0.19 mV at +/-K (tt, ss_hot, ff_hot). Its cause
  was not traced; at ff_hot, +K, ab8f667, VMID differed by 0.58 mV between the two histories, and
  255a42b has since put a 10 x 10 um MIM on VMID, which did not remove it (table below).
- The input switches and the FIA's reservoir hold no measurable memory: with settled steps the
  input difference at the edge and the FIA's output at CKL agreed within 0.001 and 0.03 mV
  between the two histories at ss_hot.

## Fixes tried (copies of ab8f667)

Mended bench, ss_hot unless stated (mV):

| variant | code 0 | +K | -K |
|---|---|---|---|
| as drawn | 0.172 | 0.672 | 0.859 |
| coarse off gate widened (pMOS 1.68/0.35, nMOS 0.84/0.15) | 0.012 (bench with code 0 only) | | |
| coarse off pMOS alone widened to 1.68/0.35 | 0.012 (code 0 only) | | |
| latch reset 4/0.15 | 0.078 | -0.109 | 0.016 |
| latch reset 4/0.15 and BC precharge | 0 | -0.172 | -0.047 |
| the same with the matched CAL path (docs/notes/core-cal-vs-normal.md) | 0 | -0.188 | -0.047 |
| the same, ss_cold | 0.109 | 0.172 | 0.297 |
| the same, tt | 0 | -0.094 | -0.031 |
| the same, ff_hot | 0 | -0.141 | -0.094 |

- Widening the coarse element's off gate removes the plate's lag, but then BC's own junctions
  follow X during the decision and load it: at ss_cold (pMOS alone widened) the band at full
  trim moved from 16.83-18.08 to 15.55-16.80 mV at +K, about 7% less range, where trim_range was
  short at ab8f667. It was not proposed then; on the extracted core the pMOS alone is now
  1/0.15 (regular Vt); with it and the faster latch of the same commits the code-0 memory at
  tt went from 0.266 to 0 mV (hysteresis, tt, nominal), at the range cost recorded in
  core-extracted.md.
- The BC precharge: two series pMOS 1/0.15 from VDDA to BC, gates CKL and EN_C, so BC is pulled
  to VDDA while CKL is low and only with the coarse element off (it never fights MN_GND). BC then
  starts every evaluation at VDDA like X, and during the evaluation the minimum gate still hides
  BC's junctions. kt_trim_array needs CKL as a port. With it alone (no reset change) ss_cold read
  0.078 mV at code 0 (0.172 before) and the full-trim memory stayed (1.20 / 1.38 mV): the reset
  is needed as well.

## On the present core (commit 255a42b)

255a42b has the stronger resets, kick cancel devices on DP/DN and the VMID capacitor. Mended
bench, nominal (mV):

| code | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 | 0 | 0.109 | 0.094 | 0 |
| +K | -0.109 | 0.063 | -0.188 | -0.141 |
| -K | -0.031 | 0.203 | 0.016 | -0.109 |
| hyst_mv | 0.109 | 0.203 | 0.188 | 0.141 |

The row misses at every corner (0.109-0.203 mV). The BC precharge with the matched CAL path,
tried on a copy of 255a42b at ss_hot, read 0.016 mV at code 0 (0.094 before) but -0.250 at +K
and -0.109 at -K (before -0.188 and 0.016): the plate's memory had been hiding part of the
remainder of the other sign. So the precharge mends code 0 at the slow corners, and what is
left is the unresolved window at ss_cold (about 0.1 mV) and the opposite remainder at full
trim (0.11-0.25 mV). For the latter the observations so far are at ss_hot, +K, ab8f667: at a
fixed instant of CKL's rise CKL stood 35 mV apart between the two histories and the latch tail
TS 34 mV apart, so the CKL edge itself depends on which latch node fell (the reset pMOS gates
and the tail load it); a CKL edge that the latch nodes cannot move is the next thing to try.

## Other benches affected

Every trip point measured near full trim where the memory is large lies somewhere inside its
band, wherever the search's last decisions leave it. At ab8f667, trim_step's last fine steps at
ss_cold read 0 (a step of about 0.09 mV inside a band of 1.25 mV), the old cal_vs_normal read
exactly 0 at ss_cold for the same reason, and the full-trim trip points at ss_cold read high:
the plain search landed near the trip point after zeros (17.57 mV at +K, in a band of
16.83-18.08 mV). At 255a42b the bands are below 0.21 mV, so this now matters only for the
smallest steps.
