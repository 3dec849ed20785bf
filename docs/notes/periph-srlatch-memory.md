# kt_srlatch: its NAND inputs gave the latch a memory of the last decision (2 mV of hysteresis)

Seen: the hysteresis bench (trip point after ten decisions of each sign, code 0, tt) read 0.53 mV in
the design review and 2.01 mV on the core of 24 Dec 20:59 (after ones -1.32 mV, after zeros +0.69 mV);
the project budget is 0.1 mV.

Cause: kt_srlatch was two cross-coupled NANDs with LP and LN on the nfet next to the output. That
nfet's gate capacitance depends on the stored state: with Q = 0 the stack's inner node sits at 0 V and
the device is on (channel charge to Q and XQ), with Q = 1 the inner node floats near VDDA - Vt and the
device is in weak inversion. So each decision changed the load on LP against LN, and the next
decision leaned the same way. Experiments in build/run_periph2 (the bench's search through
benches/lib/keabench.py, own cell files, tt):

| variant | pre-step | after ones | after zeros | hysteresis |
|---|---|---|---|---|
| NAND latch (as it was) | +/-20 mV | -1.318 | +0.693 | 2.011 (signoff sim) |
| NAND latch | +/-2 mV | -1.279 | +0.635 | 1.914 |
| NAND latch, input switches replaced by 300 Ohm | +/-20 mV | -1.045 | +1.045 | 2.090 |
| inverters + NOR latch (the fix) | +/-20 mV | -0.264 | -0.342 | 0.078 |
| inverters + NOR latch | +/-2 mV | -0.225 | -0.400 | 0.176 |
| ideal latch (B sources, no load on LP/LN) | +/-2 mV | -0.244 | -0.381 | 0.137 |
| ideal latch and 300 Ohm switches | +/-2 mV | +0.068 | -0.068 | 0.137 |

Fix: an inverter on each of LP and LN (nfet 0.84, pfet 0.42: ~2 fF, the same gate area as before, so
the trim law is unchanged) drives a NOR latch (S = not LP, R = not LN). The inverter's output is low
while LP/LN are high whatever the latch holds, so the load on LP and LN no longer depends on the
stored decision and is equal on both sides. On the core of 20:59 the memory fell from 2.01 to 0.08 mV.

The core changed at 21:39 (kickback capacitors from CK to DP/DN, a larger latch). On that core, tt,
hysteresis bench (pre-step +/-20 mV):

| variant | after ones | after zeros | hysteresis | run |
|---|---|---|---|---|
| old NAND latch and old clock buffer | -0.244 | +0.205 | 0.449 | own run, build/run_periph2/exp/hyst_now_old |
| inverters + NOR latch, new clock buffer (first sizing) | -0.596 | -0.420 | 0.176 | signoff sim |
| ideal load-free latch (B sources), same clock buffer | -0.674 | -0.381 | 0.293 | own run, exp/hyst_now_ideal |
| inverters + NOR latch, final clock buffer (I1 3/5, I2 5/9.5) | -0.850 | -0.537 | 0.313 | signoff sim |

Left over, not in kt_srlatch: with a latch that puts no load at all on LP/LN the memory is 0.29 mV,
more than with the inverters, so what remains (0.14 mV on the old core, 0.18-0.29 mV on the new) is
in kt_core (FIA or latch nodes that do not fully reset between decisions) or in the input network;
the input switches were ruled out on the old core (the same 0.137 mV with them replaced by 300 Ohm
resistors). With the bench's +/-20 mV pre-step, applied 1.5 ns before the judged edge, the input
settling (1 kOhm with ~300 fF per pin) adds about 0.1 mV of the opposite sign (old core: 1.914 mV at
a 2 mV pre-step against 2.011 at 20 mV). The clock buffer moves it too: with the same latch, the buffer resized for the core's larger CK load
(skew back inside 30 ps) reads 0.313 mV against 0.176 mV with the first sizing, whose CK edge was
slower and CKB 30 ps early. The core's new CK-to-DP/DN kickback capacitors make the core's memory
depend on the CK edge; the cause inside the core was not traced. Open for the core:
the row input_hysteresis (0.1 mV) is still missed at tt.
