# bench: hold_drift's code search landed beside zero

## Failure

In a second draw of mismatch samples (signoff sim --seed 17, sample 170002 at tt) hold_drift
stopped with "codes -8 and -7 do not bracket zero": the halving over codes, one decision at zero
input per step, had taken code -8 as below zero, and the searched trip points were +0.010 mV at
-8 and +0.400 mV at -7.

## Cause

A single decision carries the input's memory of the decisions before it (the hysteresis row
reads 0.23 mV at tt), so within a few tenths of a millivolt of zero the halving can land one
code off. The bench then held the right code but could not show that it was the nearest.

## Fix

The bench also searches the neighbour beyond the pair (or, where the pair brackets zero, beyond
its nearer code), holds the code with the smallest trip-point magnitude of the three, and fails
only when the three do not bracket zero. Sample 170002 then held code -8 (trip point +0.010 mV,
-0.400 mV at code -9) and read 3.90 mV at 125 C, 1.98 V, VINN 0.7 V. The extra search costs 30
cycles, 443 a sample.

Run: hold_drift at tt, seed 170002 (circuit of commit ab8f667, benches of the commit that adds
them).
