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

## On the extracted core (commit 2dc00e6)

With kt_core extracted, the calibration left 3.7-4.9 mV at tt and ff_hot (calibrate) and
cal_vs_normal railed at every corner. Run again at tt on 2dc00e6, nominal, the bench railed at
its first CAL-mode search (cal_ones_p0).

Traced at tt on copies of 2dc00e6's netlists, each a plain search per mode (one settling cycle
per trial, no history, mV):

| variant | normal, code 0 | CAL - normal, 0 / +K / -K |
|---|---|---|
| as drawn, 1 kOhm sources | 4.021 | -3.760 / -4.307 / -3.272 |
| as drawn, 1 Ohm sources | 0.237 | 0.010 / -0.010 / 0.381 |
| core's clock couplings to INP and INN made equal, 1 kOhm | 0.053 | 0.010 / not run / not run |

The cause is new and has its own note (docs/notes/core-input-clock-kick.md): the drawn input
buses run beside clock buses, INN's beside the rising clocks and INP's beside the falling
ones, so the FIA's window opens with about 4 fC more on INN than on INP. Through the 1 kOhm
sources this reads as a trip point 4 mV positive in normal mode, while the old CAL mode joined
the inputs through two gates and hardly saw it. The input pairs, the core's extracted rail
capacitances and the CAL path's own kickback account for under 0.1 mV of it.

The matched CAL path takes the kick into CAL mode as well, so the calibration trims it out.
Its R_CAL must then match the source's 1 kOhm for the difference of the inputs (the kick is a
difference), against about 600 Ohm on the schematic. Traced with the matched path of the
schematic note (R_CAL to VINN's pin, dummies D and E), tt, mV:

| R_CAL | CAL - normal, 0 / +K / -K |
|---|---|
| 1,000 Ohm | 0.010 / 0.303 / -0.068 |
| 800 Ohm | -0.615 / -0.615 / -0.791 |
| 1,000 Ohm, clock couplings made equal | 0.010 / -0.010 / -0.303 |
| 600 Ohm, clock couplings made equal | 0.010 / -0.010 / -0.010 |

So on this layout the difference moves by about 3.1 mV per kOhm of R_CAL at code 0 and 4 mV
at full trim, and R_CAL's spread over the corners against the bench's ideal 1 kOhm counts
(below). With the clock couplings made equal it matters far less.

Earlier figures in this note give res_high_po_2p85 at L = 2.99 um as about 600 Ohm; run here
at tt it is 484 Ohm, and res_high_po_1p41 at L = 3.0 um is 969 Ohm.

## Attempts on the extracted core

Each is a `signoff sim` of one bench at one corner on the commit named; calibrate ran the row's
two seeds, at tt one after the other.

1. **Matched CAL path as proposed above** (commit bc011d3): INP reaches VINN through TG B and
   R_P, INN through TG C and R_N, R_CAL 970 Ohm at tt (res_high_po_1p41, L = 3.0 um, set from
   the traced 1,000 and 800 Ohm), TG N switched, dummies D and E. cal_vs_normal tt 0.234 mV
   (code 0: 0 / -0.012, +K: 0.141 / 0.152, -K: -0.234 / -0.223 after ones / zeros), over the
   0.2 mV. calibrate tt, VINN 0.7 V: residual 0.008 and 0.114 mV (seeds 1 and 2, against 3.90
   mV in the CI run), 238 and 215 cycles. Kept as the base of attempt 2. The signs at +K and -K
   differ: the CAL mode's larger trip point at both ends is the common mode of the kick, which
   in CAL mode flows through VINN's one 1 kOhm as well as R_CAL (attempt 2 bears this out).
2. **Common node held** (commit 0a5b51d): R_P and R_N meet at M, which a MOS capacitor C_M
   (nfet_01v8_lvt 150/2, about 2.1 pF) holds and TG M (the input gates' size) joins to VINN in
   CAL mode only, so the common mode of the kick sees about R_CAL, as in normal mode. TG M is
   off in normal mode and C_M never loads VINN's pin there; a half-width dummy TG MD on VINP
   balances TG M's junction, and D and E are dropped, since INP and INN now carry two gates
   each. Traced first at tt: with a 1.8 pF MIM and L = 2.8 um, -0.146 / -0.303 / -0.147 mV at
   0 / +K / -K; with the MOS capacitor and L = 3.0 um, 0.010 / -0.147 / -0.010 mV.
   cal_vs_normal tt 0.129 mV (code 0: -0.082 / -0.094, +K: -0.106 / -0.094, -K: -0.129 /
   -0.129), met. calibrate tt: residual 0.008 and 0.008 mV at VINN 0.7 V (215 and 238 cycles)
   and 0.237 and 0.114 mV at VINN 1.1 V (238 cycles each), against 3.67-3.91 mV in the CI run.
   The seeds draw other samples than on bc011d3, because kt_inswitch's devices are drawn
   before kt_core's (best codes 8 and -20 against -27 and -12 at VINN 0.7 V). Kept.

   At the other corners, on 0a5b51d: cal_vs_normal ff_hot 0.504 mV (code 0: -0.457 / -0.457,
   +K: -0.504 / -0.504, -K: -0.445 / -0.445), missed. The CAL path there is 124 Ohm below the
   normal one (inswitch_ron: 986 against 1,000 + 110 Ohm), and at about 3 mV per kOhm that is
   the -0.4 mV found, the same at every code. At ss_cold the bench stopped at its first search
   (plain_p0, normal mode, code 0: DECISION_UNPROVEN), before any CAL-mode search; a plain
   search at code 0 traced on 2dc00e6's netlists with the old switch is unproven there as well
   (trial 2), so this is the core's unproven code-0 search at ss_cold (docs/notes/core-extracted.md),
   not the switch. ss_hot, run for completeness, stopped the same way (plain_p0, trial 2).
   calibrate ff_hot, VINN 0.7 V (both seeds at once): residual 0.237 and 0.374 mV, each the
   trip point of the best code, 215 and 238 cycles, against 4.91 mV in the CI run.

The row stays missed at the resistor corners while the layout's clock coupling stays unequal.
From inswitch_ron, R_CAL is 876 Ohm at ff_hot, 968 at tt, 1,064 at ss_cold and 1,143 at
ss_hot, against the bench's ideal 1 kOhm at all four. At about 3 mV per kOhm no single R_CAL
holds them within 0.2 mV: the best spread of 876-1,143 Ohm about 1 kOhm leaves about 0.4 mV at
ff_hot and ss_hot, and the present value (968 Ohm at tt) is already close to that best.

With the clock couplings to INP and INN made equal in a copy of 2dc00e6's extracted netlist
(each clock's two couplings set to their mean), 0a5b51d's switch traced (plain searches, CAL -
normal at 0 / +K / -K) 0.010 / -0.010 / -0.010 mV at tt and 0.010 / -0.010 / 0.029 mV at
ff_hot, where R_CAL is 10% low. So the fix that is left is in the layout: equal clock
neighbours for INP and INN (docs/notes/core-input-clock-kick.md). With it the present R_CAL
holds, and the figure no longer depends on R_CAL's spread.

## Other rows with the matched CAL path

- inswitch_ron now measures every gate alone: TG B and TG C from their node behind R_CAL, and
  TG M, which carries both paths' current, apart; the CAL paths from VINN are printed beside
  it (R_CAL and TG M included). On 0a5b51d: 162.8 Ohm tt, 438.6 Ohm ss_cold, 109.7 Ohm ff_hot
  (TG M 162.7, 436.3 and 109.7 Ohm); CAL paths 1,457, 2,375 and 1,205 Ohm.
- exit_transient at tt on bc011d3 stopped with "DEC read 0 when CAL_EN fell": its TRIM_INIT
  of -4 was chosen for a CAL-mode trip point 1-3 mV below zero, and the CAL mode now carries
  the kick's +4 mV like normal mode, so the shorted inputs decide 0 at that code and the run
  can show nothing. A copy of the bench with TRIM_INIT -24 and a normal-mode input of -15 mV
  read 0 failures of 7 exits at tt on both bc011d3 and 0a5b51d's switch, and at ss_cold and
  ff_hot on 0a5b51d's switch.
- The CAL-mode inputs now settle through about 1 kOhm each and C_M recharges through TG M and
  VINN's 1 kOhm (a few ns) when CAL mode starts, inside kt_cal's four discarded comparisons.
- R_CAL and TG M add their noise in CAL mode only, as the sources do in normal mode.

## With the input-coupling fix (CI run of da9649c)

Attempt 3 is the layout's equal clock neighbours (core-input-clock-kick.md), together with the
faster latch of core-extracted.md, on the switch of 0a5b51d. cal_vs_normal, nominal, mV (largest
|CAL - normal|, after ones / zeros at 0, +K, -K):

| corner | figure | code 0 | +K | -K |
|---|---|---|---|---|
| tt | 0.234 | -0.047 / -0.035 | -0.059 / 0.012 | -0.059 / -0.234 |
| ss_cold | 0.106 | -0.012 / -0.012 | 0.070 / 0.106 | -0.070 / -0.059 |
| ss_hot | 0.059 | 0 / 0 | 0.047 / 0.059 | -0.047 / -0.047 |
| ff_hot | 0.270 | -0.059 / -0.059 | -0.270 / -0.246 | 0.012 / -0.012 |

Met at ss_cold and ss_hot, missed at tt and ff_hot by 0.03-0.07 mV. At tt the two histories at
-K differ by 0.18 mV, the size of the latch's memory at full trim there (input_hysteresis 0.1875
mV), so part of the tt figure is that memory; at ff_hot the difference sits at +K under both
histories (R_CAL 876 Ohm there, 12% under the sources' 1 kOhm). exit_transient read 0 failures
at all four corners with its TRIM_INIT of -4.
