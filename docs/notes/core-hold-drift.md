# core: a code accepted at tt misses 1.5 mV at 125 C and VINN 0.7 V

## Failure

hold_drift finds, for each mismatch sample, the code whose trip point is nearest zero at tt,
27 C, 1.80 V, VINN 0.9 V, holds it, and measures the trip point at -40 and 125 C, 1.62 and
1.98 V, VINN 0.7 and 1.1 V. Sample 1 (code +12) reads 3.29 mV and sample 2 (code -17) 7.00 mV,
both at 125 C, 1.98 V, VINN 0.7 V, against design review C1's 1.5 mV. Sample 3 (code -2)
reads 0.65 mV, sample 4 (code -1) 1.73 mV, and the nominal circuit (code 1) 0.60 mV, again at
125 C, VINN 0.7 V. At 125 C the drift of the large codes has the sign of the code: the held
code over-corrects (sample 2: -5.62 mV at 1.62 V, -7.00 mV at 1.98 V, -1.47 to -1.88 mV at VINN
1.1 V). Every sample's worst point is 125 C and VINN 0.7 V; -40 C reads at most 1.88 mV
(sample 2, 1.62 V, 1.1 V). A second draw of four samples (signoff sim --seed 17, seeds 170001
to 170004) read 10.89 mV (code +17), 3.90 mV (code -8), 1.79 mV (code +3) and 3.10 mV (code -6),
each at 125 C, 1.98 V, VINN 0.7 V.

## Cause

The trim acts behind the FIA, so its input-referred weight is the latch's own law over the
FIA's gain at CKL, and that gain is not held: trim_spread reads a trim-law slope of 18.3 mV per
unit load at tt, VINN 0.9 V, against 39.1 at ss_hot and 44.1 at ff_hot, VINN 0.7 V. A code that
cancels a 5 mV offset at tt then shifts the trip point about twice as far at 125 C and 0.7 V.
The offset itself moves too: sample 4 needs only one code and still drifts 1.73 mV, because
the n and p pairs' shares of the gain, and so of the mismatch, change with VINN and
temperature. The code's part grows with the offset, so the worst of a larger sample set is
worse still.

## Fix

Not made. It needs the gain at CKL held over temperature and VINN (the kt_fire replica of
the plan, pending), which is the same fix as the trim_spread row's.

Runs: hold_drift at tt, mismatch samples 1 to 4 and 170001 to 170004 (circuit of commit ab8f667,
benches of the commit that adds them).

## On the extracted core

| | change | run | result |
|---|---|---|---|
| 0 | (the drawn core, commit 99248eb) | CI run of 99248eb, hold_drift tt, samples 1-4 | sample 3 (code -4) 2.49 mV at 125 C, 1.62 V, VINN 0.7 V; samples 1, 2 and 4 unproven at 125 C, 1.62 V, VINN 0.7 V |
| 1 | the input buses' clock coupling made symmetric (core-input-clock-kick.md): the held code no longer cancels a 4 mV offset that comes from clock kick through the source resistance and so moves with temperature and supply | `signoff sim` hold_drift tt, samples 1-4, commit 87f7c7e | sample 2 (code -1) 1.24 mV, sample 3 (code 6) 1.88 mV at 125 C, 1.98 V, VINN 0.7 V, sample 4 (code -2) 0.95 mV; sample 1 unproven at 125 C, 1.62 V, VINN 0.7 V |
| - | (the CI run of 7d76a20: faster latch, matched CAL path, input-coupling fix) | CI run, hold_drift tt, samples 1-4 | 2.61 (code -9), 2.98 (-12), 1.24 (-6), 4.99 mV (-16) |
| 2 | CKL earlier: kt_clkbuf's delay devices L 0.7 -> 0.5 (in a copy's netlist of 7d76a20's circuit) | `signoff sim` hold_drift tt, samples 1-4 | 1.55 (code -5), 1.75 (-8), 1.53 (-6), 3.43 mV (-11): with less gain at CKL each code weighs more, fewer codes are held and the drift falls with them; not kept: L 0.5 was the delay before the one that proved trim_range at ss_cold (core-extracted.md, attempt 3), and an earlier CKL left trim_range's search at +K unproven at tt (core-extracted.md) |
| 3 | CKL later: the same devices L 0.7 -> 1.0 (copy) | the same | 4.99 (code -13), 5.62 (-16), 2.49 (-7), 9.68 mV (-22): worse; not kept |

The trip points of this bench fall on steps of about 0.31 mV (0.0098, 0.30, 0.62, 0.95, 1.24,
1.88 mV), far coarser than the search's 0.0195 mV: its last steps read one way whatever the
input, as they would inside the band of the latch's memory of its last decisions
(core-hysteresis.md). Not traced further; each figure here is uncertain by about a step. The gain at CKL is still not held (trim_spread), so the code's weight still
moves with temperature and VINN.
