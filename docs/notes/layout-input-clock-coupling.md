# layout: the drawn core had a 4 mV offset that the calibration could not see

## Failure

On the extracted core the nominal circuit (no mismatch) tripped at +4.02 mV at code 0 (trim_range
tt; 3.9 mV at ss_cold), where the schematic trips within 0.2 mV of zero. The calibration did
not remove it: calibrate at tt VINN 0.7 V, nominal, accepted code 0 from a start at -18 and
left a residual of 4.0207 mV, the code-0 trip point itself, and the CI run of 99248eb read
3.67-3.91 mV at tt on both seeds and both VINN levels. In CAL mode the two inputs are shorted
through the input gates, so whatever made the offset did not exist there.

## Cause

The input buses of the preamplifier lie beside clock buses in its two channels, and in the
drawing each input had the clocks of one polarity: INP beside CKB (channel b) and CKEB
(channel d), INN beside CKE (b) and CK (d). Extracted coupling, fF:

| | CK | CKB | CKE | CKEB |
|---|---|---|---|---|
| INP | 0.06 | 0.66 | 0.35 | 0.85 |
| INN | 0.72 | 0.03 | 0.70 | 0.28 |

When CK and CKE rise and CKB and CKEB fall, at the start of the preamplifier's integration,
INN is kicked up and INP down, about 2.2 fF of difference times the swing. Through the bench's
1 kOhm sources into the inputs' capacitance the kick decays with some 0.36 ns, inside the
integration, and it reads as an offset of the input. With the inputs shorted (CAL mode) the
difference decays through the input gates almost at once. Making the eight couplings
symmetric in a copy of the extracted netlist (each input given the mean of the two) moved the
nominal trip point at code 0 from 4.02 mV to 0.05 mV (trim_range tt), so the coupling is the
whole of it.

## Fix

layout/kt_core.tcl: the two input buses of channel d trade tracks, so that INP lies beside CK
and INN beside CKEB; each input then has one clock of each complementary pair beside it over
the same length (CK's bus on d4 now starts at x = -4.0 to match CKB's beside INP in channel b),
and the two FT replica devices of P2 move from x = +-2.8 to +-2.9 so that FT's gate strap on
the INN side clears INP's pad (Magic and KLayout met1.2 otherwise). Extracted after the fix:

| | CK | CKB | CKE | CKEB |
|---|---|---|---|---|
| INP | 0.75 | 0.66 | 0.35 | 0.35 |
| INN | 0.25 | 0.03 | 0.70 | 0.71 |

The difference left per edge pair is about 0.14 fF. trim_range tt, nominal: pre-trim offset
0.0076 mV (4.0207 before), range up 32.23 and down 32.47 mV (31.53 and 31.79 before).
`signoff run signoff/keatrip_core.toml`: DRC, LVS, extraction, the core's rows and the layout
fault pass.
