# core: CAL-mode balance and normal-mode trip point differ at full trim

## Failure

The sign-off run of 8bace27 read cal_vs_normal (CAL-mode balance point against normal-mode
trip point at the same code, codes 0 and +/-K, project limit 0.2 mV, design review R12) at
0.66 mV tt, 0.98 mV ss_hot and 1.22 mV ff_hot, and 0 at ss_cold. The difference grows with
the trip point: at code 0 it is 0.03-0.09 mV, at full trim (trip points of 20-32 mV) it is
2.5-4% of the trip point, |normal| > |CAL| in every case.

All runs below are `signoff sim` of one bench at one corner, nominal circuit. The trace was
done on a copy of commit ab8f667 (schematic); the last table is on commit 255a42b.

## Cause

In normal mode each input sees its own 1 kOhm; in CAL mode INP and INN both hang on VINN's
pin through the input switches, so the difference between them sees only 2 R_on (220-880 Ohm)
while their common mode sees VINN's 1 kOhm alone. When the tail switches fire, the input
pairs' gates take charge from the inputs as the plates move, and the part of that charge that
differs between INP and INN grows with the difference of the two pairs' operating points: the
input signal, or an input-pair offset of the same size. Through 1 kOhm that charge lowers the
input that the FIA integrates; through the shorted switches it hardly does.

Runs at tt, code +/-K (old bench method, one settling cycle per trial):

| variant | CAL +K | normal +K | CAL -K | normal -K |
|---|---|---|---|---|
| as drawn, 1 kOhm sources | 20.363 | 20.882 | -20.836 | -21.492 |
| sources of 1 Ohm | 20.287 | 20.287 | -20.561 | -20.576 |
| normal mode, searched on the source between switch and core | | 20.897 | | |

With stiff sources the two modes agree to one step of the search, so the whole difference is
the source impedance: the 1 kOhm source attenuates the signal by 2.9% during the integration,
the shorted inputs by 0.4%. Searching the normal mode on the bench's inner source gives the
same trip point as on VINP, so the CAL-mode injection does not bias the figure.

At the accepted code of a real part the signal is near zero, but the input pair's own offset
sets the same operating-point difference, so the code that balances CAL mode leaves the
difference of the two attenuations times that offset in normal mode. The bench's nominal
circuit at +/-K stands for an input-pair offset as large as the trim range.

## The bench (benches/cal_vs_normal.py)

- The old bench's 0 at ss_cold was not a measurement: at full trim the trip point there was a
  band 1.25-1.44 mV wide (docs/notes/core-hysteresis.md), and a plain search lands in the
  same place of it in both modes. The bench now searches each mode after four decisions of
  each sign placed 4 mV beyond the normal-mode trip point and compares CAL with normal for
  each history; the figure is the largest difference.
- Normal-mode steps settle as in the hysteresis bench (the input moves 2.2 ns into the cycle).
- VINP sits 50 mV from VINN while CAL_EN is high, as a user's input may. If the short failed,
  the CAL-mode trip point would move by that much and the figure would fail; with the short
  working, the old and new benches agree at tt (0.680 against 0.656 mV).
- One run of 1,076 cycles a corner (0.34 s per cycle), with every search's proof trials.

Mended bench (on ab8f667 in an earlier form: the same searches in two ngspice runs, before
the searches had proof trials), as drawn: 0.680 mV tt, 0.152 mV ss_cold, 0.715 mV ss_hot,
1.336 mV ff_hot.

## Fix proposed (kt_inswitch, tried on copies only)

A matched CAL path: in CAL mode each input reaches VINN through its own series resistor, so
the difference sees a resistance close to the normal mode's. The normal switch of INN is then
switched too (on while SHORT is low), INN gets a CAL path like INP's, and a dummy gate on INP
balances the pins' junctions:

- INP: A (VINP, normal), B (VINN, CAL) in series with R_CAL, dummy E (VINP, off).
- INN: N (VINN, normal), C (VINN, CAL) in series with R_CAL, dummy D (VINP, off).
- R_CAL: sky130_fd_pr__res_high_po_2p85, L = 2.99 um (about 600 Ohm).

The resistor that matches the difference alone (1 kOhm, high_po_1p41, L = 2.13 um)
over-corrects (tt: CAL 0.32 mV above normal at +K), because in CAL mode the common mode of both
inputs still flows through VINN's one 1 kOhm. About 600 Ohm balances both at tt, and it held
at the other corners (ab8f667 with the reset and coarse-plate changes of the hysteresis note):

| corner | cal_vs_normal (mV) |
|---|---|
| tt | 0.023 |
| ss_cold | 0.141 |
| ss_hot | 0.082 |
| ff_hot | 0.047 |

At tt the difference at full trim moves by about 0.8 mV per kOhm of R_CAL, so 120 Ohm of
resistor spread is worth 0.1 mV. The four corners include the resistor's high (ss) and low (ff)
corners, and the figure held; the resistor's mismatch between the two paths was not sampled.

Consequences to check before it is drawn:

- inswitch_ron measures the CAL path from VINN to INP, which then includes R_CAL; the gates
  themselves keep R_on <= 500 Ohm, but the bench would have to measure the gate alone, and
  that changes what the row reads.
- The CAL-mode inputs settle through about 1.6 kOhm instead of 1 kOhm (0.6 ns), well inside
  kt_cal's four discarded comparisons.
- The resistors add their noise in CAL mode only, where the window search wants noise.
- With the symmetric switch the systematic trip point at code 0 moved from -0.19 to +0.01 mV
  at tt.

## On the present core (commit 255a42b)

The latch's stronger resets and kick cancel devices (docs/notes/core-latch-reset-memory.md)
doubled the latch's own law, so full trim now reaches about 30 mV at tt, and the attenuation
difference acts on a larger trip point. Mended bench, nominal:

| corner | cal_vs_normal (mV) | at +K, after ones / zeros | at -K, after ones / zeros | code 0 |
|---|---|---|---|---|
| tt | 1.488 | -0.738 / -0.750 | 0.879 / 1.488 | 0.012 |
| ss_cold | 0.246 | -0.199 / -0.188 | 0.246 / 0.246 | -0.035 |
| ss_hot | 0.902 | -0.680 / -0.844 | 0.773 / 0.902 | 0.070 |
| ff_hot | 1.969 | -1.406 / -1.406 | 1.969 / 1.969 | 0.117 |

The same matched CAL path (R_CAL about 600 Ohm) on a copy of 255a42b, with the BC precharge
of the hysteresis note, read 0.270 mV at tt (1.488 before): +K 0 / -0.176, -K 0.270 / -0.117
after ones / zeros. The resistor found on ab8f667 no longer centres the difference on the new
latch, and the two histories now disagree by up to 0.39 mV, so part of what remains is the
memory of the other sign that the hysteresis note leaves open. The matched path is the fix
proposed for the source-impedance part; R_CAL must be set again on 255a42b, at every corner,
once that memory is mended. Only tt was run with it on 255a42b.
