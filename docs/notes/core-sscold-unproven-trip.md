# core: at ss_cold and full trim the trip-point search converged on held decisions

## Failure

With the proof of decision in every search (four trials 1 mV either side of the found point,
alternating), the decision bench at ss_cold, VINN 0.7 and 1.1 V, and the trim_step bench at the
same points stop at code -127: the first trial, 1 mV below the found trip point, reads TRIP = 1.
At VINN 0.7 V the search had found -20.01 mV; 1 mV below it TRIP read 1 in both trials that
expected 0, and the decision bench's judged cycle 1 mV below it took 3.07 ns, longer than the
2.4 ns high phase. Code +127 on the LP side, and code -126, were proven at the same points.
At VINN 0.9 V the nominal circuit is proven at both full codes, but trim_range at ss_cold stops
in 4 of its 20 mismatch samples: samples 7, 9 and 18 at code -127 (sample 7 at the third trial,
the others at the first) and sample 13 at code +127. Sample 7 gave the smallest range of the
sign-off run of commit 8bace27 (14.65 mV up); the 16 proven samples read 15.98 to 19.74 mV up.

## Cause

The latch does not settle within the high phase near the trip point at full trim (mostly on
the LN side), so the SR latch and DEC keep the previous cycle's value. A successive approximation on
held values still converges, so the sign-off run of commit 8bace27 printed trip points and
steps at these points that no decision had made. This is the failure that the pending
decision_time row records as no decision at ss_cold VINN 0.7 and 1.1 V.

## Fix

The benches now fail there instead of printing a figure (benches/lib/keabench.py, Run.prove),
so decision_time and trim_step at ss_cold VINN 0.7 and 1.1 V, and the trim_range rows at
ss_cold, cannot be judged until the latch decides in time at full trim. The circuit is not
changed here.

Runs: decision and trim_step at ss_cold, VINN 0.7 and 1.1 V, nominal, and trim_range at ss_cold,
samples 1 to 20 (circuit of commit ab8f667, benches of the commit that adds them).
