# Bench: a coarse time step moved the trip point by 0.9 mV

Seen: the nominal trim_range run gave pre-trim offsets of -0.010 mV with a largest step of 25 ps
or 100 ps, and -0.947 mV with 200 ps (trip(+K) 23.76 against 24.99 mV), same netlists.
Cause: at 200 ps the truncation-error control let the FIA's integration and the latch's start be
stepped too coarsely, and the error is not symmetric between the two sides.
Fix: the benches' largest step is 100 ps (benches/lib/keabench.py, MAXSTEP), which gave the same trip
points as 25 ps to 0.01 mV at 0.7 s per simulated cycle instead of 1.9.
