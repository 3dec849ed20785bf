# Keatrip

Keatrip is a clocked overcurrent trip comparator IP for a motor-drive chip on SKY130 at 1.8 V.
A floating-inverter-amplifier (FIA) preamplifier feeds a clocked cross-coupled latch; the latch
outputs carry switched load capacitance (one MIM coarse element and 31 MOS units a side) that trims
the offset; at start-up a window-counting search in SystemVerilog (kt_cal) finds the trim code with
the inputs shorted to the threshold. TRIP is retimed on the falling clock edge. It ports the
FIA two-stage dynamic comparator with capacitive-load trim and window calibration of the 65 nm
1.2 V original (An Accurate and Low-Complexity Offset Calibration Methodology for Dynamic
Comparators, sections 3.1 and 3.2) to SKY130 1.8 V.

This is the first cut (issue 2): every block is on transistors, the whole comparator calibrates and
trips at the typical corner at VINN 0.9 and 1.1 V, every transistor row of the specification has its
bench and ran at every corner, and what is not met yet stands in `signoff/pending` with its figures.
It is not yet a design that holds over corners: at VINN 0.7 V and at the slow corners the FIA does
not serve (see Results).

## Block diagram

```
        SHORT = CAL_EN OR CAL_HOLD (kt_or2 in the macro, so CAL_EN shorts at once)
                 |
 VINP --1k--> kt_inswitch --INP--> kt_fia ----DP/DN----> kt_latch --LP/LN--> kt_srlatch --> kt_retime_ff --DEC--+
 VINN --1k--> (lvt TGs)   --INN--> (MIM reservoir)          |      |            (holds)       (falling edge)     |
                                                   kt_trim_array  kt_trim_array                TRIP = DEC OR BLANK (kt_or2)
                                                      (LP side)    (LN side)
 CLK --> kt_clkbuf --> CK, CKB (FIA, latch), CKR (retiming)  ^          ^
                                                      ENP_C, ENP_F0..30   ENN_C, ENN_F0..30
 CLK, RESET, CAL_EN, DEC, TRIM_INIT[6:0] --> kt_cal (SystemVerilog) --> CAL_DONE, TRIM[6:0], CAL_HOLD, BLANK, enables
```

kt_core = kt_fia + kt_latch + two kt_trim_array (spice/kt_core.spice); kt_comparator = the analog
macro (spice/kt_comparator.spice); keatrip = kt_comparator + kt_cal. Leaf cells are xschem
schematics in `xschem/`, netlisted by the Makefile; kt_cal is `rtl/kt_cal.sv`.

## Results

All figures below are from one run of `signoff run signoff/keatrip.toml` (the whole sign-off, on
the schematic netlists with the core's estimated wire loads) on commit 5f1fbc1, 24 Dec 2026; its
verdict was SIGNOFF FAIL only because the pending list had not been written yet: every row it
failed now stands in `signoff/pending` with its figures. Corners: tt 1.80 V 27 C, ss_cold 1.62 V
-40 C, ss_hot 1.62 V 125 C, ff_hot 1.98 V 125 C; mismatch rows run 20 (trim range) or 2
(calibration) fixed seeds, which signoff runs at the typical corner.

| specification row | limit | worst (where) | other figures | bench | state |
|---|---|---|---|---|---|
| trim range up | >= 20 mV | 26.60 mV (tt, sample 12) | 26.60-31.54 mV over 20 samples | trim_range | met |
| trim range down | >= 20 mV | 32.13 mV (tt, sample 2) | 32.13-37.11 mV | trim_range | met |
| trim covers offset | >= 0 mV | 17.29 mV (tt, sample 19) | 17.29-32.49 mV | trim_range | met |
| pre-trim offset sigma | reported | 5.90 mV (tt, 20 samples) | project target 3.0 mV | trim_range | reported, over target |
| trim step | <= 0.8 mV | 4.18 mV (ss_hot, VINN 0.7 V) | 0.61 mV tt 1.1 V; 1.66 ff_hot 1.1 V; 3.96 ss_cold 0.7 V; no value at four corner/VINN pairs | trim_step | missed, pending |
| decision time | <= 2.0 ns | 2.33 ns (ss_hot, 0.9 V) | 0.84 ff_hot 0.9 V; 1.26 tt 0.9 V; 1.43 ss_hot 0.7 V; 1.48 ff_hot 1.1 V; no decision at full trim at seven pairs | decision | missed, pending |
| input-referred noise | <= 1.2 mV rms | 5.69 mV (ff_hot, 0.7 V) | 0.31 tt 1.1 V; 1.12 tt 0.9 V; 3.37 tt 0.7 V; no value ss_cold/ss_hot 1.1 V | noise | missed, pending |
| residual offset, transistors | <= 1.5 mV | 4.38 mV (tt, 0.7 V, sample 1) | 1.88 mV tt 0.7 V sample 2; 0.01 mV both samples at 1.1 V | calibrate | missed at 0.7 V, pending |
| CAL_DONE cycles, transistors | <= 1024 | 261 (tt, 1.1 V, sample 1) | 215-261 | calibrate | met |
| supply current | <= 150 uA | 73.4 uA (tt) | | supply | met |
| Verilator bench | 0 failures | 0 | F = 31 and F = 29 builds | logic_bench | met |
| model rows, Icarus reset test, logic flow | | not built | | | pending |
| project: input gate R_on (R2) | <= 500 Ohm | 438.6 Ohm (ss_cold) | 109.8 ff_hot | inswitch_ron | met |
| project: hysteresis (R2) | <= 0.1 mV | 17.36 mV (ss_cold, no decision) | 0.25-0.31 mV tt, ss_hot, ff_hot | hysteresis | missed, pending |
| project: CAL against normal mode (R12) | <= 0.2 mV | 3.93 mV (ff_hot) | 2.21 tt; 1.27 ss_hot; 0.02 ss_cold | cal_vs_normal | missed, pending |
| project: trim polarity | >= 1 mV | 0 mV (ss_cold, no decision) | 8.14 tt; 5.61 ss_hot; 14.73 ff_hot | trim_polarity | missed at ss_cold, pending |

The calibrate bench at tt (same run): both 1.1 V samples started eight codes from their best code
(-15 to -7 in 10 moves, ended by a window count of 13; -55 to -63 in 8 moves, ended at the range
end; its trip point at -63 reads 0.01 mV, which this cut cannot yet tell from a latch that stops
deciding at heavy LN load, see trim_step) with 27% and 0% of windows counting 1..21; at 0.7 V the search dithered (30% and 22%) between
codes -1 and 0, 6.9 mV apart. The first cut's main open item is the FIA, whose gain at latch
trigger follows the input common mode (docs/notes/core-common-mode-attempts.md).

The design bench trim_law (code 0, an ideal capacitor of x times LP's own on LP, VINN 0.9 V), from
the CI run of commit 4a95949 on a clean clone (the same circuits): trip-point shift at x = 1 and
x = 3 is 12.2 and 23.6 mV at tt, 4.3 and 8.5 mV at ss_cold, 10.9 and 20.5 mV at ss_hot, 28.0 and
50.7 mV at ff_hot; LP's own capacitance is 49-71 fF. The law's slope moves 6.5 times between
corners, which is the trim step's spread.

Cost of the benches (R13): the whole sign-off took 19 minutes on 8 cores in the run of commit
5f1fbc1, and `.ci/run` on a clean clone of commit 4a95949 (which adds trim_law at four corners)
took 26 minutes for `make test`, ending SIGNOFF OPEN.

| bench | runs with a figure | simulated cycles | seconds per cycle |
|---|---|---|---|
| trim_range | 20 | 1860 | 0.91 |
| trim_step | 4 | 1716 | 0.85 |
| decision | 5 | 365 | 0.86 |
| noise | 10 | 410 | 0.84 |
| calibrate | 4 | 1633 | 1.13 |
| supply | 1 | 157 | 0.80 |
| hysteresis | 4 | 1268 | 0.70 |
| cal_vs_normal | 4 | 708 | 0.78 |
| trim_polarity | 4 | 372 | 0.77 |

## Tools this project needs

- `signoff`, the sign-off command of this machine: `signoff run signoff/keatrip.toml` judges every
  row of the specification at every corner, sample and common mode, and every planted fault. Its
  last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that failed stands in `signoff/pending` with its reason, which is where this first cut is.
- ngspice 45 (with d_cosim), xschem, Verilator, Python 3, make, the SKY130 kit under `$PDK_ROOT`.

## Two commands

    make demo     # one calibration and trip at tt: start code, accepted code, cycles, residual
    make test     # the project's own checks, then the whole sign-off (what CI runs)

`make sim BENCH=decision CORNER=ss_cold` runs one bench at one corner while designing.

`make demo` on commit 4a95949 (tt, VINN 0.9 V, nominal circuit, seeded noise of the .noise estimate
1.12 mV rms) printed: start code -7 (eight codes from the best code 1), accepted code 0 after 7 moves
by a window count of 12, CAL_DONE after 192 cycles, residual offset 0.87 mV; 37.5% of its windows
counted 1..21.

## Where things are

| path | what |
|---|---|
| `xschem/` | leaf cells: kt_inswitch, kt_clkbuf, kt_fia, kt_latch, kt_trim_array, kt_srlatch, kt_retime_ff, kt_or2 |
| `spice/` | kt_core, kt_comparator, and the core's estimated wire loads (until it is drawn) |
| `rtl/`, `tb/`, `mk/logic.mk` | kt_cal, its d_cosim wrapper, the Verilator bench |
| `benches/` | the benches (plain decks and Python command benches), `benches/lib/` their shared parts |
| `signoff/` | the locked limits, the configuration, the pending list |
| `tests/` | the bench-top check and the planted faults |
| `docs/review.md`, `docs/notes/` | the review table; one note per design failure met |
