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

## Second cut: brackets that start near the answer, proofs without the history, VMID's runs

Sim speed itself did not move: on a 20-cycle deck of the decision bench (tt, extracted core)
the device evaluation is three quarters of the time (8.6 of 11.6 s), about 65-70 time points a
cycle are set by the edges and the truncation error (a largest step of 200 or 500 ps instead
of 100 ps gave 1,319 and 1,294 time points against 1,411, no faster), the KLU solver and
`bypass` gained under 10%, the benches' code driver (128 behavioural sources) nothing, and
dropping the 469 extracted capacitors under 0.05 fF about 10%, which would mean signing off on
a netlist other than Magic's. So the cut is in the cycles:

- A search whose trip point is known to lie near another takes a bracket of 250 mV / 2^n and n
  steps fewer (Run.search, narrow(), bits_for() in benches/lib/keabench.py), so every search
  still resolves 0.0153 mV, and a trip point outside its bracket still ends the run
  (SEARCH_RAILED). Code 0 is searched within 31 mV of zero, full trim within 0-125 mV on its
  own side (trim_range, decision, the plain searches of hysteresis and cal_vs_normal), the
  second code of each trim_step pair within 3.9 mV of the first and the coarse boundary within
  15.6 mV (7.8 mV railed at ff_hot VINN 0.7 V, where the fold is larger), and calibrate's two codes around the sign change and its residual within 31 mV.
- The proof of decision after a search with a history (hysteresis: ten decisions before each
  trial; cal_vs_normal: four) no longer repeats the history before each of its four trials: the
  trials alternate in consecutive cycles as after every other search, each overturning the
  decision before it. That was 40 cycles a search, 240 of hysteresis' 992.
- vmid_startup runs its two supply ramps as two runs of their own lengths (1.6 us for the 1 us
  ramp, 0.5 us for the 10 ns ramp) instead of both copies for 1.6 us.
- The project's rows are listed longest run first.
- calibrate reads its three trip-point searches one cycle a trial as well (Run.quick(); the
  retiming flop takes the decision 2.68 ns after CLK rises at tt and 2.74 ns at ss_cold, CKR
  measured on kt_clkbuf alone, so q read at 2.8 ns is the value the flop took, but for a
  decision that lands in the 60-120 ps between), and the noise
  estimate's code-0 search takes the 31 mV bracket.

Check, nominal, extracted core, `signoff sim` on commit 2dc00e6 with the change, against the
same benches before it (before: the CI run of 99248eb, or a run of 2dc00e6 where named):

| bench | before | after |
|---|---|---|
| trim_range tt | pre-trim 4.0207, up 31.616, down 31.845 mV; 66 cycles (2dc00e6) | 4.0207, 31.532, 31.792 mV; 59 cycles |
| trim_step tt VINN 0.7 V | 0.4883 mV; 294 cycles | 0.4807 mV; 225 cycles |
| decision tt VINN 0.7 V | 1.64 ns; 93 cycles | 1.6404 ns; 85 cycles |
| hysteresis tt | 0.25 mV (each of the nine trip points the same); 992 cycles | 0.25 mV (the same nine); 738 cycles |
| vmid_startup ss_hot | 104.9 ns; two copies, 320 cycles | 104.9 ns; 320 + 100 copy-cycles |
| calibrate tt VINN 0.7 V | (two seeds in the CI run: 664-710 cycles) | nominal: 646 cycles, residual 4.0207 mV |
| cal_vs_normal tt | rails at cal_ones_p0 | rails at cal_ones_p0 |
| calibrate tt VINN 0.7 V, after the input-coupling fix (core-input-clock-kick.md) | two cycles a search trial: residual 0.48 mV, 192 cycles to CAL_DONE, 393 in all | one cycle a trial: 0.0076 mV, 239 to CAL_DONE, 385 in all (the calibration's path differs with the seeded noise) |
| noise tt VINN 0.7 V | 0.4707 mV rms, 51 cycles (CI run of 99248eb) | 0.4722 mV rms, 45 cycles (after the input-coupling fix) |

The CI run of commit da9649c (clean clone, empty HOME, the merged circuit with the faster
latch, the matched CAL path and the input-coupling fix) took 2,618 s for `make test`, 2,559 s
of it the models sign-off, with most slow-corner runs now proven and so longer: under the 50
minutes by about six. trim_range's 80 runs took 11 minutes, calibrate's 16 about 16.
The CI run of 7d76a20 (the same circuit, trim_step's boundary bracket widened) took 2,522 s and
ended SIGNOFF OPEN for keatrip and SIGNOFF PASS for keatrip_core, exit 0.
