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
netgen LVS, and every bench simulates it extracted. On the extracted core the FIA's gain when
the latch fires is about half the schematic's, and at the slow corners many trip points are
no longer proven decisions; the rows still open are listed below and in `signoff/pending`.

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

All figures are from one run of `signoff run signoff/keatrip.toml` on commit 4ef8eb4, 25 Dec
2026, with the core extracted from its drawing (C only) and the other blocks from their
schematics; 56 minutes on 8 cores. Corners: tt 1.80 V 27 C, ss_cold 1.62 V -40 C, ss_hot 1.62 V
125 C, ff_hot 1.98 V 125 C. The mismatch rows run 20 fixed seeds (trim range) or 2 (calibration)
at every corner. Every trip-point search ends with four trials 1 mV either side of the found
point; where one reads the wrong way the point is not a proven decision and the run stops
without a figure ("unproven"). The verdict of that run was SIGNOFF FAIL because its pending
list still described the schematic; every row it failed now stands in `signoff/pending`.

| specification row | limit | worst (where) | other figures | bench | state |
|---|---|---|---|---|---|
| trim range up | >= 20 mV | unproven in 32 of 80 runs (all ss_hot); 47 of 80 in the CI run | proven: ss_cold 27.59-34.20, ff_hot 39.28-43.99 | trim_range | pending |
| trim range down | >= 20 mV | unproven in the same runs | proven: ss_cold 27.82-33.20, ff_hot 42.19-46.26 | trim_range | pending |
| trim covers offset | >= 0 mV | unproven in the same runs | met in every proven run | trim_range | pending |
| trim step | <= 0.8 mV | unproven at ss_cold, ss_hot, ff_hot | 0.50 tt 0.7 V, 0.49 tt 1.1 V | trim_step | pending |
| decision time | <= 2.0 ns | 2.54 ns (ss_hot 0.9 V) | 2.35-2.50 ss_cold; 2.04 tt 1.1 V; 1.42-1.48 ff_hot | decision | pending |
| input-referred noise | <= 1.2 mV rms | unproven at ss_hot and ss_cold 1.1 V | 0.32-0.77 where measured | noise | pending |
| residual offset, transistors | <= 1.5 mV | 4.91 mV (ff_hot 0.7 V) | 3.67-3.91 tt; 7 of 16 runs unproven | calibrate | pending |
| CAL_DONE cycles, transistors | <= 1024 | 491 (tt 0.7 V) | 353-491; 7 of 16 runs unproven | calibrate | pending |
| supply current | <= 150 uA | 186.7 uA (tt) | 142.2 on the schematic | supply | pending |
| Verilator bench | 0 failures | 0 | F = 63 and F = 61 builds | logic_bench | met |
| model rows, Icarus reset test, logic flow | | not built | | | pending |
| project: input gate R_on (R2) | <= 500 Ohm | 438.6 Ohm (ss_cold) | 109.8 ff_hot | inswitch_ron | met |
| project: hysteresis (R2) | <= 0.1 mV | 0.25 mV (tt) | 0.11 ff_hot; unproven at ss_cold, ss_hot | hysteresis | pending |
| project: CAL against normal mode (R12) | <= 0.2 mV | railed at every corner | | cal_vs_normal | pending |
| project: trim polarity | >= 1 mV | unproven at ss_cold, ss_hot | 3.05 tt, 4.20 ff_hot | trim_polarity | pending |
| project: DP/DN common mode at CKL (V3, W4) | <= 50 mV | 46.6 mV (ss_hot) | 25.9-41.6 elsewhere | operating_points | met |
| project: trim-law spread S (V1, V2, W5) | <= 2.45 | unproven at ss_cold 0.7 V | 3.08 on the schematic | trim_spread | pending |
| project: offset held after calibration (C1) | <= 1.5 mV | 2.49 mV (sample 3) | samples 1, 2, 4 unproven at 125 C 1.62 V | hold_drift | pending |
| project: VMID start-up | <= 30 ns | 104.9 ns (ss_hot) | 49.9-104.9 | vmid_startup | pending |
| project: leaving CAL mode (R5) | 0 failures | 0 | seven exit points, four corners | exit_transient | met |

Planted faults: the shifted accept bounds were caught by logic_bench; the crossed enable buses
(trim_swap) can catch nothing while trim_polarity is unproven at ss_cold and ss_hot, and stand
in the pending list.

The drawn core (`signoff run signoff/keatrip_core.toml`, commit fb4b375, run by the layout
work): 54.2 x 52.35 um (2,837 um2, over the architecture's 2,500 um2 target, a stretch row),
zero DRC errors in Magic and KLayout, netgen LVS match (432 devices), C-only extraction with
49 fF of wiring on each of LP and LN and 24 fF on each of DP and DN; offset of the extracted
core at code 0 without mismatch 0.56 / 1.06 / 1.69 / 0.44 mV (tt / ss_cold / ss_hot / ff_hot,
row at most 2.0 mV); the planted layout fault (seven trim units left off their X rail) is
caught by LVS. Picture: `docs/layout.png`.

On the schematic with the drawn wiring's targets, the latch's reset and kick-cancel fix made
the trim range at ss_cold 21.53 mV worst of 20 samples and the decision 1.65-1.77 ns there
(docs/notes/core-latch-reset-memory.md); the extracted core's heavier DP/DN halves the FIA's
gain when CKL fires, which is what the pending rows come back to (docs/notes/core-extracted.md).

Cost of the benches (R13): the sign-off run above took 56 minutes on 8 cores at 0.55-1.4 s per
simulated cycle on the extracted core (0.35-0.75 on the schematic). Searches then moved to one
cycle per trial for trim_range, trim_step, trim_polarity, trim_spread and hold_drift
(docs/notes/bench-one-cycle-trials.md), and `make test` runs the drawn core's checks beside the
models sign-off. `.ci/run` on a clean clone of commit 99248eb with an empty HOME passed (exit 0:
SIGNOFF OPEN for keatrip, SIGNOFF PASS for keatrip_core) but `make test` took 3,153 s, over the
50 minutes CI is given; the one-cycle read is also stricter at the slow corners (47 of 80
trim_range runs unproven against 32), see docs/notes/bench-one-cycle-trials.md.

| bench | runs | simulated cycles per run (before -> after one-cycle trials) |
|---|---|---|
| trim_range | 80 | 123 -> 66 |
| trim_step | 8 | 579 -> 294 |
| decision | 12 | 93 |
| calibrate | 16 | 353-491 (up to 1,100) |
| hysteresis | 4 | 992 |
| cal_vs_normal | 4 | 1,076 |
| trim_spread | 1 (four corners) | 779 before |
| hold_drift | 4 | 443 before |
| vmid_startup | 4 | 320 |

## Tools this project needs

- `signoff`, the sign-off command of this machine: `signoff run signoff/keatrip.toml` judges every
  row of the specification at every corner, sample and common mode, and every planted fault. Its
  last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that failed stands in `signoff/pending` with its reason.
- ngspice 45 (with d_cosim), xschem, Verilator, Magic, netgen, KLayout, Python 3, make, the
  SKY130 kit under `$PDK_ROOT`.

## Two commands

    make demo     # one calibration and trip at tt: start code, accepted code, cycles, residual
    make test     # the project's own checks, then the whole sign-off (what CI runs)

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
