# bench: ngspice crashes with d_cosim under ngbehavior=hsa

## Failure

The calibrate bench at K = 127 stopped with a segmentation fault in the first two seconds of
its main run. Removing parts of the deck showed that the crash needs the HSPICE compatibility
mode (`set ngbehavior=hsa` in the run folder's .spiceinit) together with the d_cosim instance,
its dac bridges and the macro; each of them alone, or the same deck without hsa, runs. The
first cut's narrower vectors (74 outputs) did not crash.

## Fix

The benches keep hsa, except the calibrate bench's main run, which is the one deck with
d_cosim; the kit's models load and simulate the same without it (the trip point at the best
code at tt, VINN 0.7 V, read -0.15 mV, as the other benches read at code 0).
