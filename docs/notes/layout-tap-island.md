# layout: a tap strip reached VSSA only through the substrate

## Failure

The first `signoff run signoff/keatrip_core.toml` failed lvs although the netlists matched:
"the device at (-10.3, 37.825) reaches the rest of its net only through the well or
substrate". The coarse row's lower tap strip (the sources of the plate pull-down MN_GND and
of the EN_C inverter's nMOS) was meant to join the row's VSSA rail by an m1 drop at the inner
edge, but the strip began 0.4 um past the drop, so the strip and the sources were a VSSA island
held only by the p-substrate.

## Fix

The strip starts at the drop (u = 0.3 um from the inner edge). lvs passed in the next run and
in every run since.
