# layout: wiring on the latch nodes

## Failure

The extraction puts 64 fF of wiring on each of LP and LN (36 fF to VSSA, 6 fF to the coarse
element's plate BC, 2.3 fF to the FB columns beside the X spines, 0.1 fF to each unit's
plate P) where spice/kt_core_wireload.spice estimated 8 fF. One unit row alone extracts
3.6 fF from X to VSSA: each unit's gate stack (poly contact, li, m1 pad, via, and 1.4 um of
the m2 X rail) is 0.31-0.36 fF to substrate, about the unit's own off capacitance. Moving the
row's VSSA tap rail away from the X rail saved 12% of it (Magic extractions of one unit);
narrowing the rail, less.

## Fix

Not fixed: with 63 units a side, 0.3 fF a unit is the floor of this unit. The benches must
simulate kt_core extracted (the models configuration with kt_core's layout key) before the
trim budget's C_LP, the range and the decision time are judged again.
