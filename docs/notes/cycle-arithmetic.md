# Cycle arithmetic: calibration from code 0 at the weakest trim law

The model rows (residual and CAL_DONE within 1024 cycles in all of 500 samples, from code 0)
are not built yet. This note works the cycle count by hand from the measured trim law, the
measured pre-trim sigma and the cycle law of kt_cal, as the architecture's trim budget does
(design review R11 and C2). Every figure below is from the sign-off run of commit 8bace27 on the
schematic, unless a run is named.

## Cycle law of kt_cal

From rtl/kt_cal.sv, counted in rising edges after CAL_EN rises with RESET released at the same
time (as in the calibrate bench): two edges release the reset synchroniser, two more carry
CAL_EN through its synchroniser, one starts the search, SETTLE = 4 comparisons are discarded,
and the first window of 22 is judged at the 31st edge. Each move then costs one discarded
comparison and a new window, 23 edges. CAL_DONE rises at the falling edge after the accepting
judgement. So a search that judges W windows ends after

    N = 23 W + 8 cycles (23 W + 6 when RESET was already low).

The calibrate runs of the sign-off agree exactly: 8, 9, 10 and 11 windows gave 192, 215, 238
and 261 cycles. A search that moves n codes and accepts on arrival judges W = n + 1 windows.
The architecture budgets W = n + 3 (an overshoot and its reversal) with a constant of 3; with
the real constant of 8 the budget still allows n = 41 codes, since 23 x 44 + 8 = 1020 <= 1024
and n = 42 gives 1043.

## Weakest trim law

The trim_law bench puts an ideal capacitor x C_LP on LP and prints the secant slope over x = 0
to 0.25 and the shift at x = 1.5. The least slope is at ss_cold, VINN 1.1 V:

| figure | value |
|---|---|
| slope over x = 0 to 0.25 | 14.14 mV per unit x |
| shift at x = 1.5 | 14.67 mV |
| C_LP (node_cap_ff, ss_cold) | 70.46 fF |
| unit u | 1.07 fF |
| load per code, u / C_LP | 0.0152 |
| spread S over the twelve points | 3.11 (44.0 / 14.1) |

A law V = A ln(1 + b x) through the two points gives A = 16.48 mV and b = 0.957. The full code
K carries 2F = 126 units, x = 1.91, so the weakest law reaches 17.15 mV. The steps per code are:

| step | value |
|---|---|
| first, from the secant slope (14.14 x 0.0152) | 0.215 mV |
| first, from the fitted law (A b u / C_LP) | 0.239 mV |
| last, at full trim (A b / (1 + b X) u / C_LP) | 0.085 mV |

The last steps cannot be read from the sign-off's trim_step at ss_cold: they print 0 there,
because the decision memory at full trim (docs/notes/core-hysteresis.md) is larger than the step.

## Offsets to cover

The 20-sample pre-trim sigma at ss_cold is 3.74 mV as a population deviation (3.84 mV with
n - 1, which signoff prints; the four corners give 3.59-3.74 and 3.68-3.84 mV). With the model's
guard the offsets are drawn from N(0, 1.3 sigma) = N(0, 4.86 mV):

| worst of 500 draws | offset |
|---|---|
| median of the largest of 500 (3.20 x 4.86) | 15.5 mV |
| the architecture's budget, 3.5 x 1.3 sigma | 17.0 mV |
| one seeded draw of 500 (numpy default_rng, seed 20261225) | 15.3 mV |
| 90th percentile of the largest of 500 | 18.0 mV |

## Codes and cycles

Codes to move are the offset over a step of the weakest law. The search moves one code a window
whatever the step, so W = n + 3 as budgeted:

| offset | n, offset / first step (0.215 mV) | cycles | n on the fitted law | cycles | n, offset / last step (0.085 mV) |
|---|---|---|---|---|---|
| 15.5 mV (median worst) | 73 | 1,756 | 108 | 2,561 | 184 |
| 15.3 mV (seeded draw) | 72 | 1,733 | 106 | 2,515 | 182 |
| 17.0 mV (3.5 x 1.3 sigma) | 80 | 1,917 | 124 | 2,952 | 202 |

With sigma = 3.84 mV the median worst offset is 15.9 mV (75 codes on the first step, 112 on the
law) and the budgeted 17.45 mV lies beyond the weakest law's full range of 17.15 mV.

Even the most favourable reading, every code worth the first step, needs about 1,750 cycles
against 1024. On the law the worst sample needs more than 100 of the 127 codes, and the coarse
boundary adds its fold on the way (0.72-1.10 mV at ss_cold, about seven codes of the local
0.125 mV step).

## What it takes

In 41 codes the weakest law reaches A ln(1 + 41 b u / C_LP) = 7.7 mV (the architecture estimated
9.5 mV). To cover 3.5 x 1.3 sigma from code 0 within 1024 cycles, sigma must be at most
7.7 / 4.55 = 1.69 mV at the weakest corner, against 3.74 mV measured. Either of these brings the
count back within the limit, and neither holds now:

- a pre-trim sigma below 1.69 mV, about five times the input-pair area if the pair's share
  dominates;
- a weakest law whose first 41 codes cover 17 mV, about 2.2 times the present one, which the
  spread S = 3.11 carries to the strongest point as a first step of about 1.7 mV (0.79 mV now,
  trim_step at ff_hot, VINN 0.7 V), beyond the specification's 0.8 mV.

The search itself cannot take the difference: the specification moves one code a window.

The model rows will fail with the present core: at 23 cycles a code, 1024 cycles allow 41 codes,
and the worst of 500 samples at ss_cold, VINN 1.1 V needs 72-124.

## On the present core

Commit 255a42b (stronger latch resets, kick cancel devices) changed the law. One trim_law run at
ss_cold on it gave, at VINN 1.1 V, a slope of 19.68 mV per unit x, 21.36 mV at x = 1.5 and
C_LP = 73.38 fF: A = 27.41 mV, b = 0.787, 24.5 mV at full trim, a first step of 0.287 mV and a
last one of 0.129 mV. With the pre-trim sigma of the 8bace27 run (not measured again) the worst
of 500 needs 55-61 codes on the first step and 67-78 on the law, 1,342-1,871 cycles, and 41 codes
reach 10.6 mV, which asks for sigma <= 2.32 mV. The other corners and the twelve points, and the
20-sample sigma, were not run on 255a42b, so ss_cold, VINN 1.1 V is taken as still the weakest
point without being shown.
