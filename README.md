# Keatrip

Keatrip is a clocked overcurrent trip comparator IP for a motor-drive chip on SKY130 at 1.8 V.
A floating-inverter-amplifier (FIA) preamplifier feeds a clocked cross-coupled latch; the latch
outputs carry switched load capacitance (one MIM coarse element and 31 MOS units a side) that trims
the offset; at start-up a window-counting search in SystemVerilog (kt_cal) finds the trim code with
the inputs shorted to the threshold. TRIP is retimed on the falling clock edge. It ports the
FIA two-stage dynamic comparator with capacitive-load trim and window calibration of the 65 nm
1.2 V original (An Accurate and Low-Complexity Offset Calibration Methodology for Dynamic
Comparators, sections 3.1 and 3.2) to SKY130 1.8 V.

This is the first cut (issue 2): every block is on transistors and works, every transistor row
of the specification has its bench, and what is not met yet stands in `signoff/pending`.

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

RESULTS_TABLE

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
