# bench: two cycles per search trial made the sign-off too slow for CI on the extracted core

## Failure

With kt_core extracted the benches run at 0.55-1.1 s per simulated cycle (0.35-0.75 on the
schematic), and the first whole sign-off of the extracted core took about an hour on 8 cores,
over CI's 50 minutes. Every trial of a trip-point search cost two cycles: the input moved
when TRIP was read, 3.5 ns after CLK rose, which left it only 1.5 ns (about four time
constants through the 1 kOhm source) before the next edge, so one cycle was spent settling.

## Fix

Run.quick() (benches/lib/keabench.py): the search reads the decision from the SR latch (node
q) 2.8 ns after CLK rises, after the retiming flop has taken it, and moves the input at that
point; the input then has 2.2 ns (six time constants, 0.2% of the step left) before the next
edge, and each trial is one cycle. A decision that has not reached the SR latch by then is
not taken, and the four proof trials after each search still have to read right. This read is
stricter than TRIP's at the slow corners: the retiming flop samples on CK's falling edge, which
comes later than 2.8 ns at ss_cold, and there the extracted core's decisions take 2.35-2.5 ns
to |LP - LN| = VDDA/2. In the CI run of commit 99248eb trim_range had 47 of 80 runs unproven
(all 20 at ss_cold) against 32 of 80 (9 at ss_cold) with two cycles per trial. trim_range, trim_step, trim_polarity,
trim_law (and with it trim_spread) and hold_drift use it; decision, noise, hysteresis,
cal_vs_normal and calibrate keep their own timing.

Check, nominal, extracted core, `signoff sim` on commit 4ef8eb4 with the change:

| bench | two cycles per trial | one cycle per trial |
|---|---|---|
| trim_range tt | pre-trim 4.0207 mV, up 31.677, down 32.105 mV; 123 cycles | 4.0207, 31.616, 31.845 mV; 66 cycles |
| trim_step tt VINN 0.7 V | 0.5036 mV; 579 cycles | 0.4883 mV; 294 cycles |

The code-0 trip point is the same; the full-trim ones differ by 0.06 and 0.26 mV, within the
band in which the last decisions still move the trip point (core-hysteresis.md).

The CI run of commit 99248eb (clean clone, empty HOME) took 3,153 s for `make test`, over the
50 minutes: the cut was not enough with the extracted core's 0.55-1.4 s per cycle, and the
longest single runs (hysteresis and cal_vs_normal, about 1,000 cycles each) set the tail.
