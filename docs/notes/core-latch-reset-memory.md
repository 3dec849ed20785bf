# core: the latch remembers its last decision at full trim, and decides late at ss_cold

## Failure

At ss_cold the decision bench found no decision within the high phase at full trim 1 mV
beyond the trip point (VINN 0.7 and 1.1 V), and with a trial after ten decisions of each
sign (a scratch bench, not kept: the trip point searched after ten cycles 20 mV above it, then 20 mV
below it, one settling and one judged cycle per trial) the two trip points differed by
1.22 mV at code -127 and 0.31 mV at +127 (ss_cold, VINN 0.9 V, nominal). A difference of more
than 1 mV turns the decision bench's check 1 mV beyond the trip point into a wrong decision.

## Cause

Two things, found by changing one at a time (same bench, ss_cold, VINN 0.9 V, nominal):

| latch | memory at -127 / +127 (mV) | range down / up (mV) |
|---|---|---|
| as drawn (reset 2/0.15, inner reset 0.42/0.15) | 1.22 / 0.31 | 17.6 / 17.6 |
| cross pMOS 3 -> 6 um | 1.37 / 0.47 | 17.6 / 16.6 |
| cross pMOS 6, cross nMOS 8 -> 12 um | 1.82 / 0.95 | 15.6 / 15.6 |
| inner reset 0.42 -> 1.5 um | 0.87 / 0.09 | 17.6 / 16.6 |
| inner reset 1.5 um, LP/LN reset 2 -> 4 um | 0.23 / 0.18 | 17.4 / 16.9 |
| and a kick cancel device on each of DP, DN | 0.05 / 0.18 | 26.4 / 25.6 |

A stronger cross pair made it worse, so the memory is not slow regeneration: it is the reset.
With full trim LP or LN carries about 200 fF, and the 2/0.15 reset pMOS does not bring the
node that fell back to VDDA within the low phase at ss_cold; the inner nodes SP/SN, behind a
0.42/0.15 pMOS, keep part of the last decision too. Each leaves the next decision leaning
towards the last one.

The second cause is the common mode at the latch's input. When CKL fires, the tail pulls the
input pair's sources down and their gates take charge from DP/DN, which float from then on:
at ss_cold VINN 0.7 V DP/DN stood 0.15 V below VMID at CKL and fell 0.1 V more. The input pair
then works near its threshold, the latch's own trim law is small (it grows only like the
logarithm of the load ratio) and the losing side's pull-down is weak.

## Fix

- LP/LN reset 4/0.15 and SP/SN reset 1.5/0.15 (kt_latch).
- Kick cancel: an nfet 1/0.5 on each side with its gate on DP (DN) and source and drain on
  CKL. While CKL rises its channel couples the edge onto DP/DN and gives back part of the
  charge that the input pair takes; DP/DN's common mode at CKL and after it is 50-70 mV
  higher at ss_cold VINN 0.7 V, and the latch's own law at full trim doubles (DP - DN at the
  full-trim trip point 47 mV before, 90 mV after).

After the fix (nominal unless stated):
- decision at full trim: ss_cold 1.77 / 1.69 / 1.65 ns at VINN 0.7 / 0.9 / 1.1 V; ss_hot 0.7 V
  1.65 ns; tt 0.9 V 1.18 ns; ff_hot 1.30 / 1.03 ns at 0.7 / 1.1 V.
- trim_range at ss_cold, 20 samples: up 21.53-27.36 mV, down 22.66-28.18 mV, cover at least
  14.43 mV (before: up 14.65, down 16.62 mV worst).
- noise at ff_hot VINN 0.7 V: 1.24 mV (before 1.40).
- trim_step at ss_hot VINN 0.7 V: 0.92 mV (before 0.854): the first fine step grew with the law.

Runs: `signoff sim` of that scratch bench and of decision, trim_range, trim_step and noise at
the corners named, on commit 4550fc2 with the latch changed (the change is the next commit).

## On the extracted core

The drawn wiring (LP/LN 49-51 fF) brought both memories back at the slow corners; the traces
and runs are in core-extracted.md. At code 0 it was the coarse element's off plate BC, which
lagged X by 215 mV at the next CLK edge at ss_cold behind its 0.42/0.35 lvt pMOS: that pMOS is
now 1/0.15. At full trim, once the latch was made faster (lvt cross pair, 16 um inputs), the
loaded node after it had fallen came back through the 4/0.15 reset with a 0.34 ns time
constant and stood 2.6 mV lower at CKL than after the other node had fallen: the reset is now
6/0.15, drawn as two 3 um halves (5 um still left the search at +K unproven on a copy).
