# core: the kick capacitors' MIM mismatch is an offset source

Failure: in the kick-only FIA (MIM 4.5x4.5 um kick capacitors), 10-seed pre-trim offsets
barely moved when the FIA pairs were lengthened (seed 6: -7.8 -> -8.0 mV) or the latch
inputs enlarged.

Cause: cap_mim_m3_1 mismatch is 2.8 %/sqrt(area in um2) (the kit's model); a 20 um2 pair
differs by ~0.9 % sigma, i.e. ~8 mV of the ~0.9 V kick at the FIA output, which a gain of
~2 at latch trigger refers to ~4 mV at the input.

Fix (partial): the first cut uses smaller kicks (3x3 um) and a lift capacitor for the rest
of the rise, with the FIA gain at trigger ~6; the kicks still add to the 5.5 mV sigma
measured at tt. MOS gate capacitors match ~10x better but coupled too weakly (depletion).
