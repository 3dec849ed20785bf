# core: the drawn input wiring couples the clocks unequally into INP and INN

## Failure

On the extracted core the calibration left a residual offset of 3.7-4.9 mV at tt and ff_hot
(calibrate, specification limit 1.5 mV), nearly the same for every seed and common mode, and
cal_vs_normal railed at every corner. The code that balances CAL mode is not the code that
balances normal mode.

## Cause

In the preamplifier's channels the input buses run beside clock buses (layout/kt_core.tcl,
preamplifier): INP's buses lie next to CKB and CKEB, INN's next to CK and CKE. The extraction
(commit 2dc00e6) gives these couplings (fF):

| clock | to INP | to INN |
|---|---|---|
| CK | 0.06 | 0.72 |
| CKB | 0.66 | 0.03 |
| CKE | 0.35 | 0.70 |
| CKEB | 0.85 | 0.28 |

When the FIA's window opens, CK and CKE rise and CKB and CKEB fall, so INN takes about +2 fC
and INP about -2 fC, a difference of about 4 fC right as the integration starts. In normal mode
that charge leaves through each input's 1 kOhm source and the FIA integrates the difference
while it decays, which reads as a trip point about 4 mV positive. In CAL mode (before the
matched CAL path) INP and INN were joined through two input gates (about 330 Ohm at tt), so the
difference hardly formed and the CAL-mode balance sat near the true offset.

Traced at tt, nominal, on copies of 2dc00e6's extracted netlist (plain searches, one settling
cycle per trial, mV):

| variant | normal, code 0 | CAL, code 0 | CAL - normal, 0 / +K / -K |
|---|---|---|---|
| as extracted, 1 kOhm sources | 4.021 | 0.261 | -3.760 / -4.307 / -3.272 |
| as extracted, 1 Ohm sources | 0.237 | 0.246 | 0.010 / -0.010 / 0.381 |
| each clock's two couplings set to their mean, 1 kOhm | 0.053 | 0.063 | 0.010 / not run / not run |
| the clock couplings to INP and INN removed, 1 kOhm | 0.008 | 0.076 | 0.068 / not run / not run |

With stiff sources, or with the couplings made equal, the two modes agree at code 0. The whole
4 mV is the unequal clock coupling acting through the source impedance, not the input pairs,
the extracted INP/INN capacitances to the rails (which differ by 0.1-0.2 fF) or the CAL path's
own kickback.

## Fix

- In kt_inswitch, a CAL path with the sources' impedance (docs/notes/core-cal-vs-normal.md):
  CAL mode then sees the same kick as normal mode and calibrates it out. This is in place
  (commit 0a5b51d): the residual at tt fell from 3.67-3.91 mV to 0.008-0.237 mV. It holds only
  as well as R_CAL follows the sources' 1 kOhm, which it does not across the resistor corners
  (876-1,143 Ohm): cal_vs_normal read 0.129 mV at tt and 0.504 mV at ff_hot.
- In the layout, equal clock neighbours for INP and INN (commit d9bc887, layout/kt_core.tcl,
  preamplifier): the two input buses of channel d trade tracks, so that INP lies beside CK and
  INN beside CKEB, and each input has one clock of each complementary pair beside it over the
  same length (INP: CKB in channel b, CK in channel d; INN: CKE and CKEB); CK's bus on d4 starts
  at x = -4.0 to match CKB's length beside INP, and the two FT replica devices move from x =
  +-2.8 to +-2.9 so that FT's gate strap on the INN side clears INP's pad (met1.2 in Magic and
  KLayout otherwise). Extracted after it (fF):

  | clock | to INP | to INN |
  |---|---|---|
  | CK | 0.75 | 0.25 |
  | CKB | 0.66 | 0.03 |
  | CKE | 0.35 | 0.70 |
  | CKEB | 0.35 | 0.71 |

  The difference left per pair of edges is about 0.14 fF. With the old input switch: trim_range
  tt nominal pre-trim offset 0.0076 mV (4.0207 before), calibrate tt VINN 0.7 V nominal residual
  0.48 mV (4.02 before: the calibration had stopped at code 0, the code-0 trip point itself),
  hold_drift 0.95-1.88 mV on three samples (core-hold-drift.md), and `signoff run
  signoff/keatrip_core.toml` passes (DRC, LVS, extraction, the core's rows, the layout fault).
  The runs with both fixes are in core-cal-vs-normal.md and the README.
- The kick also scales with the clock swing, so the part of it that calibration removes at one
  supply comes back at another; this is a share of hold_drift that the layout fix removes.
