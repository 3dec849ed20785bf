# core: CKL from an FIA replica (kt_fire) not reached

The plan fires the latch from kt_fire, a replica of the FIA with a built-in input difference
Vb, when the replica's output difference reaches M Vb, so that the FIA's gain at CKL is M at
every corner and VINN. Five detectors were tried on the second-version core. None held the
gain better than the plain delay, so kt_clkbuf now takes CKL from CK through two slow
inverters (about 0.4 ns at tt, 0.6 ns at ss, 0.35 ns at ff_hot) and kt_fire is not in the
macro.

## Attempts

| | replica and Vb | detector | result |
|---|---|---|---|
| 1 | n device of one side 15-30% wider | skewed nMOS pair, mirror load | pair starved at the replica's 0.6-0.65 V common mode; never fired |
| 2 | as 1 | skewed pMOS pair, cross-coupled or 5T load | strong inversion: a 50% skew is a 150 mV threshold; cross-coupled loads latch at the start and never flip; the 5T stage has too little gain to drive an inverter |
| 3 | one p half narrowed by 50% | gated threshold inverter on DNR | fires on the replica's common-mode sag, not on its difference; G at CKL 1.8-4.5, no fire at ss_cold |
| 4 | gates sampled in reset, kicked at CK rising | two-stage comparator | kick arrives 0.3 ns late, comparator slews: CKL at 1.7 ns at tt, no fire at ss |
| 5 | Vb and threshold from capacitor kicks (MIM ratios), sampled during the refill pulse | nMOS pair with diode and cross loads, keeper | G at CKL 5.3-8.7; S over the twelve points 6.8 against 2.8 for the delay |

Attempts 4 and 5 were run with the reset of the time (nMOS-only DP/DN switches), with the
gain taken from two runs at +0.5 and -0.5 mV as DP - DN just before CKL rises.

## Cause

The detector's own delay is set by the replica's ramp (about 0.2 V/ns for Vb near 30 mV) and
is as long as the FIA's time to reach M, so the trigger is again referenced to time, and at
ss its tails starve. The replica also drifts +-12% from the main FIA. At ff_hot with VINN at
0.7 V the main FIA's gain peaks near 2 within 0.5 ns and then falls as the p pair runs into
triode, so no CKL with M >= 2 can fire there. The current (about 28 uA) is a fifth of the
supply budget.

## Where it stands

kt_fire is listed in the pending file as not built. The trim law's spread S is measured
with the delay (core-second-version.md). A detector faster than the FIA's rise (a few
picoseconds of delay per millivolt of threshold) is what a next attempt needs, and the p
pair's headroom at ff_hot 0.7 V must be mended first, since it bounds S for any trigger.
