# Keatrip

Keatrip is a clocked overcurrent trip comparator IP for a motor-drive chip on SKY130 at 1.8 V.
A floating-inverter-amplifier (FIA) preamplifier feeds a clocked StrongARM latch. The latch
outputs carry switched load capacitance (one coarse element and 63 fine units a side, code
-127..127 on TRIM[7:0]) that trims the offset, and at start-up a window-counting search in
SystemVerilog (kt_cal) finds the code with the inputs shorted to the threshold. TRIP is retimed
on the falling clock edge. It ports the FIA two-stage dynamic comparator with capacitive-load
trim and window calibration of the 65 nm 1.2 V original (An Accurate and Low-Complexity Offset
Calibration Methodology for Dynamic Comparators, sections 3.1 and 3.2) to SKY130 1.8 V.

The core is the second version of the plan: a tail-switched reservoir pre-centred on the
threshold, the FIA frozen once the latch fires, and VMID from a replica of the latch input.
The core (FIA, latch and both trim arrays) is drawn in Magic by one Tcl script
(`layout/kt_core.tcl`, picture in `docs/layout.png`), passes DRC in Magic and KLayout and
netgen LVS, and every bench simulates it extracted. The drawn wiring first left the slow
corners' decisions unproven and put a 4 mV offset on the inputs that the calibration could not
see; a faster latch, the coarse trim element's off-state gate widened, the input buses' clock
coupling made equal and a CAL path matched to the sources' impedance bring the calibration
residual under 0.24 mV in each of the sixteen calibrate runs of the CI run of 7d76a20 (two seeds,
VINN 0.7 and 1.1 V, four corners, one calibration each). This is no bound: where the input noise
is larger than a trim step, the search can accept a code one step from the best. The rows still
open are listed below and in `signoff/pending`.

## Block diagram

```
        SHORT = CAL_EN OR CAL_HOLD (kt_or2 in the macro, so CAL_EN shorts at once)
                 |
 VINP --1k--> kt_inswitch --INP--> kt_fia ----DP/DN----> kt_latch --LP/LN--> kt_srlatch --> kt_retime_ff --DEC--+
 VINN --1k--> (lvt TGs;   --INN--> (reservoir, plates      |      |            (holds)       (falling edge)     |
              CAL via R_CAL)        pre-centred on INN,  kt_trim_array  kt_trim_array            TRIP = DEC OR BLANK
                                    outputs reset to VMID)  (LP side)    (LN side)
 kt_vmid (latch-input replica) --VMID--> kt_fia                 ^          ^
 CLK --> kt_clkbuf --> CK, CKB, CKE/CKEB (FIA window), CKP/CKPB (plate refill), CKL (latch), CKR (retiming)
 CLK, RESET, CAL_EN, DEC, TRIM_INIT[7:0] --> kt_cal (SystemVerilog) --> CAL_DONE, TRIM[7:0], CAL_HOLD, BLANK, ENP_*, ENN_*
```

kt_core = kt_fia + kt_latch + two kt_trim_array (spice/kt_core.spice); kt_comparator = the
analog macro (spice/kt_comparator.spice); keatrip = kt_comparator + kt_cal. Leaf cells are
xschem schematics in `xschem/` (kt_trim_array is typed out by `xschem/kt_trim_array.py`, beside
it), netlisted by the Makefile; kt_cal is `rtl/kt_cal.sv`.

## Results

All figures are from the CI run of commit 7d76a20 (`.ci/run` on a clean clone with an empty
HOME, 25 Dec 2026, exit 0: SIGNOFF OPEN for keatrip, SIGNOFF PASS for keatrip_core): `make test`
took 2,522 s on 8 cores, with the core extracted from its drawing (C only) and the other blocks
from their schematics. Corners: tt 1.80 V 27 C, ss_cold
1.62 V -40 C, ss_hot 1.62 V 125 C, ff_hot 1.98 V 125 C. The mismatch rows run 20 fixed seeds
(trim range) or 2 (calibration) at every corner. Every trip-point search ends with four trials
1 mV either side of the found point; where one reads the wrong way the point is not a proven
decision and the run stops without a figure ("unproven"). The CI run of da9649c before it gave
the same figures (but for trim_step at ff_hot 0.7 V, whose bracket was widened in between) and
SIGNOFF FAIL, because decision_time and fia_cm_at_ckl were not yet in its pending list.

| specification row | limit | worst (where) | other figures | bench | state |
|---|---|---|---|---|---|
| trim range up | >= 20 mV | 9 of 80 runs unproven at full trim | proven: 23.74 (tt) to 41.34 mV; ss_cold 24.18 least | trim_range | pending |
| trim range down | >= 20 mV | the same 9 runs unproven | proven: 23.35 (ss_cold) to 42.32 mV | trim_range | pending |
| trim covers offset | >= 0 mV | the same 9 runs unproven | 13.84 mV least where proven | trim_range | pending |
| trim step | <= 0.8 mV | 0.984 mV (ss_hot 0.7 V, ff_hot 1.1 V) | 0.30-0.48 elsewhere; tt 0.7 V and ff_hot 0.7 V unproven | trim_step | pending |
| decision time | <= 2.0 ns | 2.107 ns (ss_hot 0.7 V) | 2.001-2.048 ss_hot, 1.83-1.97 ss_cold, 1.49-1.51 tt, 1.32-1.36 ff_hot | decision | pending |
| input-referred noise | <= 1.2 mV rms | 0.723 mV (ff_hot 0.7 V) | 0.31-0.54 elsewhere | noise | met |
| residual offset, transistors | <= 1.5 mV | 0.237 mV (tt 0.7 V, ss_hot 1.1 V) | 0.008-0.221 | calibrate | met |
| CAL_DONE cycles, transistors | <= 1024 | 262 | 216-262 | calibrate | met |
| supply current | <= 150 uA | 211.8 uA (tt) | 186.7 on the drawn core before the faster latch; 142.2 on the schematic | supply | pending |
| Verilator bench | 0 failures | 0 | F = 63 and F = 61 builds | logic_bench | met |
| model rows, Icarus reset test, logic flow | | not built | | | pending |
| project: input gate R_on (R2) | <= 500 Ohm | 438.6 Ohm (ss_cold) | 109.7 ff_hot; every gate alone | inswitch_ron | met |
| project: hysteresis (R2) | <= 0.1 mV | 0.406 mV (ss_hot, -K) | 0.1875 tt, 0.125 ss_cold; 0-0.05 at code 0 | hysteresis | pending |
| project: CAL against normal mode (R12) | <= 0.2 mV | 0.270 mV (ff_hot, +K) | 0.234 tt, 0.106 ss_cold, 0.059 ss_hot | cal_vs_normal | pending |
| project: trim polarity | >= 1 mV | 2.30 mV (ss_cold) | 2.35 tt, 3.39 ss_hot, 3.34 ff_hot | trim_polarity | met |
| project: DP/DN common mode at CKL (V3, W4) | <= 50 mV | 63.4 mV (ss_hot 0.7 V) | 29.6-41.3 elsewhere | operating_points | pending |
| project: trim-law spread S (V1, V2, W5) | <= 2.45 | 2.41 | slopes 31.0 (ss_cold 1.1 V) to 74.5 (ss_hot 0.7 V) mV per unit load | trim_spread | met |
| project: offset held after calibration (C1) | <= 1.5 mV | 4.99 mV (sample 4, code -16) | 1.24-2.98 on samples 1-3 | hold_drift | pending |
| project: VMID start-up | <= 30 ns | 109.9 ns (ss_hot) | 49.9-94.9 | vmid_startup | pending |
| project: leaving CAL mode (R5) | 0 failures | 0 | seven exit points, four corners | exit_transient | met |

Planted faults: the shifted accept bounds are caught by logic_bench, the crossed enable buses
(trim_swap) by trim_polarity, and seven trim units left off their X rail by the drawn core's LVS.

The drawn core (`signoff run signoff/keatrip_core.toml` in the same CI run): 54.2 x 52.35 um
(2,837 um2, over the architecture's 2,500 um2 target, a stretch row), zero DRC errors in Magic
and KLayout, netgen LVS match, C-only extraction with 559.6 fF of wiring (about 51 fF on each of
LP and LN, 24 fF on each of DP and DN); offset of the extracted core at code 0 without mismatch
0.19-0.31 mV over the corners (row at most 2.0 mV). Picture: `docs/layout.png`.

What changed on the drawn core (docs/notes/core-extracted.md, core-input-clock-kick.md,
core-cal-vs-normal.md): the slow corners' unproven searches came from the coarse element's off
plate lagging its latch node and from a latch that regenerated only at mid-rail (lvt cross pair,
16 um input pair and tail, 6 um reset, off-state pMOS 1/0.15 now); the 4 mV offset at every
corner, which CAL mode did not see, came from clock buses lying beside one input each (the
input tracks are now traded so that each input has one clock of each complementary pair beside
it); and the CAL path now reaches VINN through its own R_CAL, so that CAL mode sees the
sources' impedance.

Cost of the benches (R13): the CI run above took 2,522 s for `make test` (2,618 s for da9649c), at 0.4-1.8 s per simulated cycle on the extracted core (each run's start-up included). Searches whose trip point
lies near a known one take narrower brackets at the same 0.0153 mV resolution, proofs after a
history no longer repeat it, the two VMID ramps run apart, calibrate reads its searches one
cycle a trial, warm-up is four cycles, and the project's tests and the drawn core's checks run
beside the models sign-off (docs/notes/bench-one-cycle-trials.md).

| bench | runs | simulated cycles per run |
|---|---|---|
| trim_range | 80 | 55 |
| trim_step | 8 | 221 |
| decision | 12 | 81 |
| noise | 12 | 41 (and two .noise runs) |
| calibrate | 16 | 354-400 (216-262 of them to CAL_DONE) |
| hysteresis | 4 | 734 |
| cal_vs_normal | 4 | 866 |
| trim_spread | 1 (four corners) | 414 |
| hold_drift | 4 | 241 |
| vmid_startup | 4 | 320 + 100 (two runs, one copy each) |

## Tools this project needs

- `signoff`, the sign-off command of this machine: `signoff run signoff/keatrip.toml` judges every
  row of the specification at every corner, sample and common mode, and every planted fault. Its
  last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that failed stands in `signoff/pending` with its reason.
- ngspice 45 (with d_cosim), xschem, Verilator, Magic, netgen, KLayout, Python 3, make, the
  SKY130 kit under `$PDK_ROOT`.

## Two commands

    make demo     # one calibration and trip at tt: start code, accepted code, cycles, residual
    make test     # the project's own checks and the whole sign-off, side by side (what CI runs)

`make sim BENCH=decision CORNER=ss_cold` runs one bench at one corner while designing.

## Where things are

| path | what |
|---|---|
| `xschem/` | leaf cells: kt_inswitch, kt_clkbuf, kt_vmid, kt_fia, kt_latch, kt_trim_array, kt_srlatch, kt_retime_ff, kt_or2 |
| `spice/` | kt_core, kt_comparator |
| `layout/`, `mk/layout.mk` | the core's Magic script, the offset deck of the drawn core, the layout picture's script |
| `rtl/`, `tb/`, `mk/logic.mk` | kt_cal, its d_cosim wrapper, the Verilator bench |
| `benches/` | the benches (command benches in Python), `benches/lib/` their shared parts |
| `signoff/` | the locked limits, the models configuration (keatrip.toml), the drawn core's analog configuration (keatrip_core.toml), the pending list |
| `tests/` | the bench-top check, the benches' own tests (proof of decision, exit count, corner headers) and the planted faults |
| `doc/design_review.rst`, `docs/notes/` | the review table; one note per design failure met |
