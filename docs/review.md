# Keatrip review table

The project's own answer to each finding of the design review of the plan (Design review of the
Keatrip plan, table of findings R1-R15) and to each case of the second review (issue "Cases from a
second review of the plan"). Each row names the test or run that answers it, or the issue that will.
Figures in this table are from the full sign-off run on commit 5f1fbc1 (24 Dec 2026), the run of the
README's table of results, unless a row names another run.

## Findings of the design review

| id | finding, in short | answered by | state |
|---|---|---|---|
| R1 | calibration noise never reaches the comparator while the inputs are shorted | calibrate bench: seeded noise source between the switches and the core, in the bench top `kt_comparator_inj`; prints `window_share` (windows with counts in 1..21) and how the search ended; `tests/test_inj_top.py` checks that the bench top equals `kt_comparator` but for that source | answered: windows counting 1..21 were 22-30% of windows at tt, 0% where the search ran to the range end |
| R2 | input gates off at ss_cold; kickback memory | `kt_inswitch` with lvt gates; own bench `inswitch_ron` (row `inswitch_ron`, R_on over 0.7-1.1 V at every corner) and own bench `hysteresis` (row `input_hysteresis`, trip point after ten decisions of each sign, budget 0.1 mV); kt_cal discards SETTLE comparisons after a start | R_on met (438.6 Ohm worst, ss_cold); hysteresis missed (0.25-0.31 mV; 17.4 mV at ss_cold, no decision): pending |
| R3 | common mode 0.7 and 1.1 V never simulated | locked `at` of rows trim_step, decision_time, input_noise and the transistor calibration rows; every command bench reads SIGNOFF_VCM | answered |
| R4 | offset drifts after calibration with temperature and supply | not built: the hold-and-drift bench is for the next issue (see also case 1 below) | open (next issue) |
| R5 | false trip on leaving CAL mode; aborted search judging normal comparisons | SHORT = CAL_EN OR CAL_HOLD and TRIP = DEC OR BLANK in `kt_comparator`; kt_cal's CAL_HOLD, BLANK, dropped windows and no acceptance after CAL_EN fell, covered by `logic_bench` (CAL_EN dropped at every point of a window and of the cycle) | answered in logic; the transistor run of the exit is not built yet (pending) |
| R6 | search hangs or reuses stale state; TRIM_INIT = -64 overflow | kt_cal's armed start, clearing of all state at every start, asynchronous reset, clamped TRIM_INIT; `logic_bench` cases, including TRIM_INIT = -64, -K-1, K+1, 63 (also at F = 29, where -K-1 and K+1 are real inputs); the Icarus reset test is not built yet | answered in the Verilator bench; Icarus reset test pending |
| R7 | capacitive trim law compresses | design bench `trim_law` (ideal capacitor on LP, four corners, reported as stretch row trim_law_x1) and row trim_step | bench built; the law at tt gives 12.2 mV at x = 1 and 23.6 mV at x = 3 (CI run of commit 4a95949), and full trim reaches x = 3.4, beyond the plan's x near 1 (docs/notes/core-trim-unit.md); trim_step missed, pending |
| R8 | coarse boundary gap | trim_step counts the forward part of both boundary steps and prints the folds; the ss_cold extracted check needs the drawn core | open (next issue) |
| R9 | decision budget at ss_cold | row decision_time at every corner and VINN 0.7, 0.9, 1.1 V | measured: no decision at ss_cold at full trim; 1.26 ns at tt 0.9 V; pending (docs/notes/core-sscold-no-decision.md) |
| R10 | trim switch R C rule; regular-Vt gates dead at ss_cold | lvt trim gates; trim_law and trim_step at ss_cold | open (next issue, with the drawn core) |
| R11 | cycle budget without margin | model rows (third issue); the transistor calibration prints its cycles | open (next issue) |
| R12 | CAL-mode and normal-mode source impedances differ | own bench `cal_vs_normal` (row `cal_vs_normal`, budget 0.2 mV), on the bench top `kt_comparator_inj` | missed: 3.93 mV worst (ff_hot), 2.21 mV at tt, at full trim on LP; pending, cause not traced |
| R13 | simulation cost | trip points searched inside one transient; every command bench prints `cycles` and `sec_per_cycle`; CI time in the README | answered |
| R14 | latch noise referred through the static FIA gain | noise bench refers the latch's .noise through the FIA gain at latch trigger, measured in a transient (`gain_at_trigger`) | answered; the measured gain at trigger (1.4 at tt 0.7 V to 8.9 at ss_cold 0.9 V) is what makes the noise row miss at VINN 0.7 V |
| R15 | start eight codes from a coarse-on best code lands across the fold | calibrate bench starts on the side whose path crosses no coarse boundary; prints `start_code`, `best_code`, `moves` | answered |

## Cases of the second review

| case | in short | state |
|---|---|---|
| 1 | no bench holds an accepted code while temperature, supply or VINN change | not built yet: the rule (accept a code at one condition on mismatch samples, hold it, measure the trip point at the temperature, supply and VINN extremes, limit 1.5 mV) is in the pending list under `hold_drift`; it is R4's bench, for the next issue |
| 2 | a 4.0 mV pre-trim sigma breaks the 1,024-cycle limit once the model's 1.3 guard applies | see the paragraph below |

Case 2. The arithmetic holds: with sigma 4.0 mV and the 1.3 guard, the worst of 500 samples is
about 16.6 mV, and at the weakest corner's steps that needs about 49 codes, or 23 (49 + 3) + 3 =
1,199 cycles. The project therefore takes 3.0 mV as its pre-trim sigma target, not 4.0 mV. The
first-cut core's measured pre-trim sigma is row pretrim_offset_sigma (20 samples at every corner,
in the README); the worst-of-500 cycle count with the guard is computed by the model bench, which is
not built yet (pending `model`).
