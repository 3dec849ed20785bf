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
- In the layout, equal clock neighbours for INP and INN (a static track such as VMID or VSSA
  between the clock buses and the input buses in each channel, or an order of the buses in
  which INP and INN have the same clocks beside them),
  so that the kick no longer differs between the inputs. This removes the offset in both modes
  and the trim range it uses. It is not done: the layout is kt_core's. Emulated on a copy of
  the extracted netlist (each clock's two couplings set to their mean) with the matched CAL path
  of commit 0a5b51d, CAL and normal mode agreed within 0.03 mV at 0 and +/-K at tt and ff_hot.
- The kick also scales with the clock swing, so the part of it that calibration removes at one
  supply comes back at another; this is a share of hold_drift that the layout fix removes too
  (not measured here).
