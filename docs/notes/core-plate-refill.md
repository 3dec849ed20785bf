# core: reservoir plates not restored by weak pulls

The second-version FIA precharges its reservoir plates to levels that track INN: CRT to INN +
Vsg and CRB to INN - Vgs of small replica followers. The first try pulled CRT up and CRB down
through long weak transistors during the whole low phase and let the followers set the level.

## Failure

The droop of an evaluation leaves CRT low and CRB high, which is the direction in which the
weak pulls act and the followers do not. With 3 uA pulls the plates moved about 75 mV in the
2.5 ns reset and never reached their level (CRT at 1.07 V instead of about 1.45 V at tt, VINN
0.9 V); the pairs then started unbalanced and DP/DN's common mode fell 0.2 V. Stronger pulls
settle the plates but leave the followers, and with them the pairs, at a high current
density.

## Fix

A 0.4 ns pulse after CK falls (CKP/CKPB from kt_clkbuf) refills CRT to VDDA and CRB to VSSA.
After it the followers pull CRT down and CRB up, which is their strong direction, and stop at
a density set by the remaining reset time. The pairs' start current is then the followers'
density times the width ratio, which tracks over the corners. The common-mode error at CKL
fell to -0.04 to -0.1 V at tt (VINN 0.7 to 1.1 V).

The figures are from plain decks of the FIA, latch and clock buffer while designing, not kept
in the repository; the sign-off run of commit 8bace27 (README) is the state now.
