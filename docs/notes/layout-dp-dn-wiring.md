# layout: wiring on the preamplifier outputs DP and DN

## Failure

The drawn core had 26 fF of wiring on each of DP and DN (5.2 fF to VMID, 4.7 fF between DP
and DN, 3.8 fF to VSSA, 1.9 fF to INP or INN), against the 3 fF that the core's wiring
estimate assumed; the preamplifier's gain at the latch input falls with it. DP and DN run
44 um, from the latch's input gates (y = 7) past the reset devices of N2 (20.9) and the input
rows' shared channel (35.9) to the reset devices of P2 (51.4), on m3 columns at -6.8 and 6.8
between the VMID (6.1) and INP/INN (7.5) columns, 0.7 from each; in the shared channel both
ran the channel's whole width on adjacent tracks, and on a1 and e5 each ran 6.6 um beside
VMID's buses a2 and e4.

Extractions of the preamplifier alone (Magic, the signoff's settings) placed the DP-DN
coupling: 0.8 fF outside the shared channel, and 1.2 fF on each side of the centre between
the drains of an INP half and an INN half, which face each other so that DP and DN see the same
neighbours (see the note on the offset of the drawn core); the drain nets of N1 and P1 were
not told apart. Without the VMID column, 1.2 fF to VMID stayed on each of
a2 and e4.

## Fix

- The DP and DN columns are m4, over an empty m3 track (INP/INN no longer among the couplings).
- In the shared channel each runs on c4 only out to the outer input half's drains and on c5
  out to its m4 column: side by side over 6 um instead of 14 um, still mirror images.
- An m1 shield (0.14 wide, 0.22 from each drain column) between the facing drains of each
  input row, to the VSSA shield (N1) or the VDDA shield (P1). Over the whole diffusion it
  took DP-DN from 4.0 to 2.5 fF for 1.0 fF more to ground; over the tie strips only, to
  3.6 fF for 0.2 fF more.
- The m4 columns reach N2's and P2's channels in m4 at 2.2 from the centre, so that a1 and e5
  carry DP and DN only across the resets and equalisers.

| | DP total | DP-DN | VMID | VSSA | VDDA |
|---|---|---|---|---|---|
| before | 26.1 fF | 4.70 | 5.22 | 3.81 | 1.75 |
| m4 columns | 24.3 | 4.71 | 3.17 | 5.47 | 1.99 |
| shorter c4 | 23.3 | 4.00 | 3.13 | 5.28 | 1.99 |
| drain shields | 24.3 | 2.53 | 3.13 | 6.36 | 3.47 |
| m4 to a1 and e5 | 23.7 | 2.59 | 2.56 | 6.41 | 3.37 |

DN is within 0.12 fF of DP in every row. From `signoff extract signoff/keatrip_core.toml
kt_core` after each step on 25 Dec 2026; the signoff run of keatrip_core.toml after each step
passed, the last with the offset row at 0.56, 1.06, 1.69 and 0.44 mV at tt, ss_cold, ss_hot
and ff_hot (2.0 mV limit; with the same drawing before these DP/DN changes: 0.19, 0.81,
1.44 and 0.06 mV).

Not reached: 10 fF. What is left is mostly the length (44 um) and the input rows' own drain
columns. Less needs the reset devices of N2 and P2 moved next to the input rows, so that DP
and DN end at the shared channel, and the latch nearer to it.
