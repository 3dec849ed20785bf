# core: DP/DN not reset at ss_cold

## Failure

At ss_cold the single 0.42 um lvt nMOS switches that reset DP/DN to VMID (about 0.88 V) had
only 0.75 V of gate drive. At the end of the low phase DP and DN were still 30 mV apart and
70 mV above VMID, so each decision left its sign on the next: the trim_law searches at ss_cold
read one value for every load (-12.5 mV), and at tt the trip point at code 0 moved 0.8 mV
with the search's bracket. LP/LN also came back only to 1.49 V through 1 um reset pMOS.

## Fix

DP/DN are reset and equalised through lvt transmission gates (nMOS 0.84/0.15 on CKB, pMOS
0.84/0.35 on CK, equaliser 1 um), and the latch's reset pMOS are 2 um. After the change the
trip point at code 0 without mismatch reads -0.06 to -0.33 mV at the four corners.

The figures are from single `signoff sim` runs of trim_law while designing; the sign-off run of
commit 8bace27 (README) is the state now.
