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
It calibrates and trips at every corner on the schematic; the rows still open are listed
below and in `signoff/pending`. The core is not drawn yet.

## Block diagram

```
        SHORT = CAL_EN OR CAL_HOLD (kt_or2 in the macro, so CAL_EN shorts at once)
                 |
 VINP --1k--> kt_inswitch --INP--> kt_fia ----DP/DN----> kt_latch --LP/LN--> kt_srlatch --> kt_retime_ff --DEC--+
 VINN --1k--> (lvt TGs)   --INN--> (reservoir, plates      |      |            (holds)       (falling edge)     |
                                    pre-centred on INN,  kt_trim_array  kt_trim_array            TRIP = DEC OR BLANK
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

All figures are from one run of `signoff run signoff/keatrip.toml` on commit 8bace27, 25 Dec
2026, on the schematic netlists with the core's estimated wire loads. Corners: tt 1.80 V 27 C,
ss_cold 1.62 V -40 C, ss_hot 1.62 V 125 C, ff_hot 1.98 V 125 C. The mismatch rows run 20 fixed
seeds (trim range) or 2 (calibration) at every corner. The verdict of that run was SIGNOFF FAIL
because its pending list was the first cut's; every row it failed now stands in
`signoff/pending` with its figures.

| specification row | limit | worst (where) | other figures | bench | state |
|---|---|---|---|---|---|
| trim range up | >= 20 mV | 14.65 mV (ss_cold, sample 7) | tt 20.17-23.19, ss_hot 26.92-33.71, ff_hot 28.99-33.04 | trim_range | missed at ss_cold, pending |
| trim range down | >= 20 mV | 16.62 mV (ss_cold, sample 7) | tt 20.42-23.70, ss_hot 28.12-34.16, ff_hot 30.09-34.70 | trim_range | missed at ss_cold, pending |
| trim covers offset | >= 0 mV | 7.80 mV (ss_cold, sample 17) | tt 10.64, ss_hot 19.37, ff_hot 20.50 | trim_range | met |
| pre-trim offset sigma | reported | 3.74 mV (ss_cold) | 3.59-3.74 over the corners; plan's target 2.0 mV | trim_range | reported, over target |
| trim step | <= 0.8 mV | 0.854 mV (ss_hot, VINN 0.7 V) | 0.79 ff_hot 0.7 V; 0.24-0.46 elsewhere | trim_step | missed at ss_hot 0.7 V, pending |
| decision time | <= 2.0 ns | no decision (ss_cold, VINN 0.7 and 1.1 V) | 1.85 ss_cold 0.9 V; 1.58-1.68 ss_hot; 1.26-1.29 tt; 1.08-1.14 ff_hot | decision | missed at ss_cold, pending |
| input-referred noise | <= 1.2 mV rms | 1.40 mV (ff_hot, VINN 0.7 V) | 1.26 ff_hot 0.9 and 1.1 V; 0.43-0.82 elsewhere | noise | missed at ff_hot, pending |
| residual offset, transistors | <= 1.5 mV | 0.62 mV (ff_hot, 1.1 V, sample 1) | 0.01-0.62 mV over 16 runs | calibrate | met |
| CAL_DONE cycles, transistors | <= 1024 | 261 (tt, 0.7 V, sample 2) | 192-261 | calibrate | met |
| supply current | <= 150 uA | 142.2 uA (tt) | | supply | met |
| Verilator bench | 0 failures | 0 | F = 63 and F = 61 builds | logic_bench | met |
| model rows, Icarus reset test, logic flow | | not built | | | pending |
| project: input gate R_on (R2) | <= 500 Ohm | 438.6 Ohm (ss_cold) | 109.8 ff_hot | inswitch_ron | met |
| project: hysteresis (R2) | <= 0.1 mV | 0.43 mV (ss_hot) | 0.23 tt, 0.29 ff_hot, 0.32 ss_cold | hysteresis | missed, pending |
| project: CAL against normal mode (R12) | <= 0.2 mV | 1.22 mV (ff_hot) | 0.66 tt, 0.98 ss_hot, 0 ss_cold | cal_vs_normal | missed, pending |
| project: trim polarity | >= 1 mV | 1.95 mV (ss_cold) | 2.38 tt, 3.13 ss_hot, 3.60 ff_hot | trim_polarity | met |

The calibrate bench (same run) started every sample eight codes from its best code, on the
side whose path crosses no coarse boundary; the search made 7-10 moves, 25-64% of its windows
counted 1..21 (the seeded input noise of the .noise estimate, 0.41-1.41 mV rms, makes it
dither), and 12 of the 16 searches ended on a window count of 9..13, four at the second
reversal. Both planted faults were caught: the swapped trim arrays by trim_polarity, the
shifted accept bounds by logic_bench.

The design bench trim_law (same run) puts an ideal capacitor on LP at VINN 0.7, 0.9 and 1.1 V.
Its slope, the trip-point shift per unit of load over LP's own capacitance, is 17.9-21.2 mV
at tt, 14.1-18.5 at ss_cold, 25.9-39.8 at ss_hot and 26.1-44.0 at ff_hot: the spread S over
the twelve points is 3.11, against the plan's 2.45 (docs/notes/core-second-version.md). CKL
comes from CK through a delay; the gain-referenced CKL of the plan is not built
(docs/notes/core-ckl-replica-attempts.md).

Cost of the benches (R13): the whole sign-off took 26 minutes on 8 cores (193 CPU minutes), and
`.ci/run` on a clean clone of commit 98c1ae5 with an empty HOME took 1,828 s for `make test`,
ending SIGNOFF OPEN with the same figures.

| bench | runs | simulated cycles per run | seconds per cycle |
|---|---|---|---|
| trim_range | 80 | 93 | 0.36-0.46 |
| trim_step | 8 | 459 | 0.35-0.42 |
| decision | 12 | 77 | 0.33-0.42 |
| calibrate | 16 | 379-448 | 0.63-0.75 |
| trim_law | 4 | 291 | 0.44-0.50 |

## Tools this project needs

- `signoff`, the sign-off command of this machine: `signoff run signoff/keatrip.toml` judges every
  row of the specification at every corner, sample and common mode, and every planted fault. Its
  last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that failed stands in `signoff/pending` with its reason.
- ngspice 45 (with d_cosim), xschem, Verilator, Python 3, make, the SKY130 kit under `$PDK_ROOT`.

## Two commands

    make demo     # one calibration and trip at tt: start code, accepted code, cycles, residual
    make test     # the project's own checks, then the whole sign-off (what CI runs)

`make sim BENCH=decision CORNER=ss_cold` runs one bench at one corner while designing.

## Where things are

| path | what |
|---|---|
| `xschem/` | leaf cells: kt_inswitch, kt_clkbuf, kt_vmid, kt_fia, kt_latch, kt_trim_array, kt_srlatch, kt_retime_ff, kt_or2 |
| `spice/` | kt_core, kt_comparator, and the core's estimated wire loads (until it is drawn) |
| `rtl/`, `tb/`, `mk/logic.mk` | kt_cal, its d_cosim wrapper, the Verilator bench |
| `benches/` | the benches (command benches in Python), `benches/lib/` their shared parts |
| `signoff/` | the locked limits, the configuration, the pending list |
| `tests/` | the bench-top check and the planted faults |
| `doc/design_review.rst`, `docs/notes/` | the review table; one note per design failure met |
