# core: trim array at F = 63 with switched plates

Each kt_trim_array carries 63 fine units and one coarse element on the latch node X. No gate
sits in series with X. A fine unit is an nfet_01v8 varactor whose gate is X and whose
channel plate is driven by a small inverter from its enable: low when the unit is on, so the
channel inverts under X, and VDDA when it is off, the level X resets to, so no channel
forms. The coarse element is a cap_mim_m3_1 in parallel with two nfet_01v8 varactors. Their
common plate BC is pulled to VSSA when the element is on and shorted to X by a minimum lvt
transmission gate when it is off, so that the MIM and the varactors hold no charge and BC
never floats. The schematic is written by xschem/kt_trim_array.py.

## Sizes

| device | size (um) | reason |
|---|---|---|
| MC_U0..62, unit varactor | 0.42 x 0.42 | u = 1.07 fF at tt, 0.75 VDDA |
| MN_DRV, plate pull-down | 0.42 / 0.22 | R C of a unit equal to the coarse element's |
| MP_DRV, plate pull-up | 0.42 / 0.15 | holds the off plate at VDDA |
| CCOARSE | 3.1 x 3.1 | coarse element at most 61.0 units at ss_cold |
| MC_C0, MC_C1 | 2.52 / 1.26, nf = 6 | MOS share of the coarse element, about 30 units |
| MN_GND | 8 / 0.15, nf = 4 | 97 Ohm at ss_cold, R C 5 ps |
| MN_SH (lvt), MP_SH | 0.42 / 0.15, 1 / 0.15 | off short, conducts at mid-rail; the pMOS brings BC back up with X within the reset (core-extracted.md) |

## Measured

Schematic netlist, plain decks in the run folder: capacitance on X by .ac at 10 MHz, the
series resistance of a switched element as Re(1/(Y_on - Y_off)) at 1 GHz, and switch R_on by
.op with 1 mV across. Values are at X = VDDA / 0.75 VDDA / 0.5 VDDA. The unit was first drawn
at 0.42 x 0.36 (u = 0.90 fF at tt) and then enlarged to 0.42 x 0.42, with the coarse element
scaled with it, because the trim range at ss_cold fell short (core-second-version.md); the
table is for the sizes drawn now.

| corner | u (fF) | off load (fF) | coarse / u |
|---|---|---|---|
| tt | 1.11 / 1.07 / 0.97 | 41.0 / 43.3 / 46.9 | 52.3 / 52.3 / 53.6 |
| ss_cold | 1.09 / 1.04 / 0.88 | 43.0 / 45.6 / 48.7 | 55.8 / 56.4 / 61.0 |
| ss_hot | 1.07 / 1.02 / 0.88 | 43.2 / 45.1 / 48.5 | 56.1 / 56.5 / 58.9 |
| ff_hot | 1.12 / 1.09 / 1.01 | 39.7 / 41.4 / 44.6 | 49.7 / 49.2 / 49.5 |

At the first sizes the switch R_on times the capacitance at VDDA was 2.7-4.5 ps for a unit
and 4.8-7.8 ps for the coarse element over the four corners (7.8 ps for a unit with its own
channel at ss_hot); the switches are unchanged and the capacitors 17% larger, so the products
are about 17% higher now, still well inside the 20 ps rule. The coarse element never exceeds
F = 63 units, so the boundary from m = 63 to 64 cannot gap, and it folds back by at most 14
units at ff_hot.

## Failures met

**A unit behind a series gate is 3 fF.** With a minimum lvt transmission gate in series
with X (0.42/0.15 n, 0.42/0.35 p) and the smallest nfet_01v8 capacitor, the switched unit
measured 3.05 fF at tt, of which 2.05 fF is the gate's own channel and junctions. It also
leaves 0.53 fF per unit on X when off. A series gate for the coarse element fails the R C as
well: lvt gates at ss_cold measure 22 kOhm um at VDDA/2 (5.1 kOhm um at VDDA), so 20 ps on
57 fF takes 63 um of each device, which alone loads X with 53 fF when off. The fix is to
switch the far plate instead, so that only the varactor's gate and the coarse plate's
junctions remain on X.

**A MIM-only coarse element folds by up to 27 units.** The MIM moves +16/-14% between the cap
corners, and the units lose 19% at ss_cold when X reaches VDDA/2 (the varactor leaves strong
inversion), so a MIM sized not to gap at ss_cold mid-rail is only 36 to 39 units at ff_hot.
About 60% of the coarse element is therefore a varactor of the units' kind, which follows
their C-V over X and the corners. It costs 8 to 10 fF of off load (depletion and BC's
junctions).

**Some nfet_01v8 widths stop the simulation.** A total width of 3.36 um (nf = 8 at L = 0.36,
1.0, 1.44 and 1.5, nf = 4 at 1.44), 4.2 um (nf = 10, L = 1.44), 5.04 um (nf = 12, L = 1.2)
and 6 um at L = 0.15 (nf = 2 to 4, ff_hot only) fail the kit model's parameter check
(negative u0 and Pclm) or the operating point. Every size used here was run
at all four corners.

**The corner header must carry the MIM corner.** The MIM density is set in
continuous/parameters_cap_high.spice and parameters_cap_low.spice, not in the rescap files.
A header that changes only the rescap include leaves the MIM at nominal and shows the coarse
element at 56.7 units at ss_cold mid-rail and 52.9 to 53.5 at ff_hot (measured). The decks
here switch both parameters_cap and parameters_res with the corner.

## Open

The off load reaches 45.1 fF at ss_cold with X at VDDA/2, the edge of its budget. The
specification's parts list names transmission gates for the fine capacitors, and here only
the coarse short is one. The fold and gap are checked as capacitance ratios, and trim_step
still has to confirm them through the latch.
