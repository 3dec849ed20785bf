# core: DP/DN's common mode at CKL misses 50 mV at VINN 1.1 V, and the p pair leaves saturation at 0.7 V hot

## Failure

operating_points reads, when CKL rises through 10% of VDDA in a judged cycle at code 0 and
zero input, DP/DN's common mode minus VMID and each FIA pair's smallest Vds - Vdsat:

| corner | CM - VMID, mV (VINN 0.7 / 0.9 / 1.1 V) | n pair margin, mV | p pair margin, mV |
|---|---|---|---|
| tt | -0.05 / -34.1 / -61.9 | 881 / 669 / 468 | 114 / 316 / 505 |
| ss_cold | -5.6 / -39.7 / -66.7 | 945 / 733 / 534 | 275 / 469 / 648 |
| ss_hot | 24.5 / -21.3 / -28.9 | 882 / 668 / 491 | -62 / 138 / 300 |
| ff_hot | 8.3 / -50.9 / -76.0 | 805 / 584 / 386 | -128 / 88 / 277 |

The common mode falls below VMID as VINN rises and misses the 50 mV of design review W4 at
1.1 V at every corner except ss_hot (worst -76 mV at ff_hot), and at 0.9 V at ff_hot. The p
pair is in triode at VINN 0.7 V at ss_hot (-62 mV) and ff_hot (-128 mV). The nMOS pair of
design review W3 keeps at least 386 mV.

## Cause

Not traced. The pattern (n side stronger as VINN rises, the p pair's source too close to
DP/DN at 0.7 V hot) points at the plate precharge levels that track INN through the small
replica diodes, whose error grows with VINN.

## Fix

Not made yet; the row fia_cm_at_ckl holds it.

Run: operating_points at tt, ss_cold, ss_hot and ff_hot, nominal (circuit of commit ab8f667,
benches of the commit that adds them).
