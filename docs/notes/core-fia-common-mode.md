# core: FIA outputs reset to VSSA did not rise

Failure: first kt_fia (pairs on the plates of a fully floating CRES, DP/DN reset to VSSA).
At tt, 5 mV input, DP/DN stayed within 0.1 V of VSSA for the whole 2.4 ns evaluation and
CRB went to -0.1 V; the latch never fired.

Cause: with the reservoir floating, the charge the pMOS pair takes from CRT must equal the
charge the nMOS pair gives to CRB (nothing else is on the plates), so the net charge into
DP + DN is zero: a floating FIA holds its output common mode at its reset level. That is
its virtue in the original design, but an output reset to VSSA then cannot rise through
the threshold of an nMOS-input latch.

Fix (first cut): the common mode is raised by two matched kick capacitors CK-DP and CK-DN
(MIM 3x3 um, the rising CK edge lifts DP/DN by ~0.6 V) and a lift capacitor CLIFT (MIM
6x6 um) from CRT to VSSA, whose charge the pMOS pair passes to the outputs unbalanced.
Run: tt, 5 mV: decision 0.68 ns after the CK edge. The fix depends on the pMOS pair
conducting, which fails at ss corners (core-sscold-no-decision.md).
