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

## On the faster latch (CI run of da9649c)

fia_cm_at_ckl read 63.4 mV at ss_hot VINN 0.7 V (46.6 and 37.96 mV at 0.9 and 1.1 V; 29.6 mV
tt, 41.3 ss_cold, 38.8 ff_hot, all at 0.7 V), against 46.6 mV worst in the CI run of 99248eb.
Between the two runs the latch's input pair, whose gates are DP and DN, grew from 8 to 16 um
and its tail from 6 to 16 um (core-extracted.md), the input switch gained its matched CAL path
and the input buses traded tracks. The first is the one that loads DP/DN and couples CKL's edge
into them; it was not separated from the others by a run. VMID's second bias branch (core-vmid-startup.md, attempt 3) had already moved
the same figure to 58.0 mV at ss_hot on the old latch.

Attempts, each on a copy of the CI run's own operating_points deck at ss_hot (the extracted
netlist of da9649c, edited by hand where named), DP/DN common mode less VMID at CKL's 10% point,
VINN 0.7 / 0.9 / 1.1 V in mV:

| | change in the copy | 0.7 V | 0.9 V | 1.1 V |
|---|---|---|---|---|
| | as extracted (16 um input pair, kick-cancel devices 1/0.5) | 63.4 | 46.6 | 38.0 |
| 1 | one 8 um half of each input pair removed (the 8 um pair of before) | 47.1 | 29.9 | 20.9 |
| 2 | the second half 4 um (a 12 um pair) | 55.0 | 38.2 | 29.2 |
| 3 | the kick-cancel devices on DP/DN removed | 56.7 | 35.7 | 26.0 |
| | (the kick-cancel devices at 2/0.5, for comparison) | 68.1 | 54.8 | 47.0 |

So the common mode follows the latch's input pair: about 2 mV per um of it at 0.7 V, and the
kick-cancel devices add some 7 mV as CKL starts to rise. The row is met with the 8 um pair, but
that pair is what made the decision at ss_hot slow (core-extracted.md: the 16 um pair took it
toward 2.0 ns, and the CI run still read 2.107 ns at ss_hot 0.7 V), and the kick-cancel devices
hold the latch's reset memory down (core-latch-reset-memory.md). fia_cm_at_ckl and decision_time
pull the input pair's width opposite ways at ss_hot; none of the three attempts was drawn, and
the row stays missed.
