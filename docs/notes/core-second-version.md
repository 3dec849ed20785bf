# core: second version, trim law over the twelve points

The second-version core holds the FIA's gain at the latch by construction rather than by
timing alone:

- The reservoir (cap_mim_m3_1, 7 x 7 um) is tail-switched: the pairs conduct only from CK
  rising to CKL rising (CKE), so they draw nothing in reset and DP/DN hold while the latch
  decides.
- In reset the plates are refilled to the rails for 0.4 ns (CKP) and then brought to INN + Vsg
  and INN - Vgs by replica followers with halves on INP and INN, so the island starts balanced
  at any VINN (core-plate-refill.md).
- DP/DN reset to VMID through lvt transmission gates. kt_vmid is ten lvt 0.42/0.15 devices in
  series, diode-connected and fed from a poly resistor, so VMID follows the latch inputs'
  threshold (core-vmid-bias.md).
- The latch is a StrongARM with lvt 8/0.15 inputs at VMID, inner reset, fired by CKL, which
  kt_clkbuf derives from CK through two slow inverters. The FIA replica that was to fire CKL at
  a set gain is not built (core-ckl-replica-attempts.md).

## Trim law

The trim_law bench puts an ideal capacitor on LP (x times LP's own capacitance in reset) at
code 0 and finds the trip point at x = 0, 0.25 and 1.5 at VINN 0.7, 0.9 and 1.1 V. It prints
the slope (trip-point shift per unit x, from the first two points), the shift at x = 1.5, the
FIA's gain at CKL (DP - DN when CKL crosses 10% of VDDA, from two runs 0.5 mV either side of
the trip point) and their product, the latch's own law. Sign-off run of commit 8bace27 (README). The attempts below were single
runs of the benches through `signoff sim` at the commits between, nominal circuit unless a
sample count is given.

| corner | C_LP (fF) | slope, mV per unit x (0.7 / 0.9 / 1.1 V) | gain at CKL | latch's own law (mV) |
|---|---|---|---|---|
| tt | 68.0 | 21.2 / 18.4 / 17.9 | 2.04 / 2.40 / 2.58 | 43 / 44 / 46 |
| ss_cold | 70.5 | 18.5 / 16.2 / 14.1 | 2.39 / 2.56 / 2.71 | 44 / 41 / 38 |
| ss_hot | 71.3 | 39.8 / 26.4 / 25.9 | 1.67 / 2.33 / 2.46 | 67 / 62 / 64 |
| ff_hot | 67.3 | 44.0 / 27.2 / 26.1 | 1.52 / 2.08 / 2.31 | 67 / 56 / 60 |

S, most over least slope of the twelve points, is 3.11 against the trim budget's 2.45. Over
VINN at one corner the law moves 1.18-1.69 times, so the pre-centred plates do their part. The
spread comes from two places: the latch's own law is 1.5 times higher at the hot corners than
at tt and ss_cold, and at VINN 0.7 V at the hot corners the FIA's gain at CKL is lowest (the p
pair's source starts only 0.1-0.2 V above VMID). Without those two points S is 1.92.

## Attempts on range and S

The trim budget's weakest point is ss_cold, where trim_range needs 20 mV each way.

| | change | ss_cold range, nominal | note |
|---|---|---|---|
| 1 | VMID from a resistor-biased 0.42/3 lvt diode (1.00-1.12 V), unit 0.90 fF | 19.3 / 20.0 mV | ff_hot 0.7 V slope 91 mV per unit x (S about 5.5) |
| 2 | unit 0.90 to 1.07 fF, coarse scaled | 18.2 mV, worst of 20 samples | ff_hot 0.7 V still collapsed |
| 3 | diode of eight short lvt devices in series (1.03-1.06 V), latch inner reset, stronger cross pair | 16.0 mV | ff_hot 0.7 V mended (slope 38), decisions at ss complete |
| 4 | unit 1.07 to 1.6 fF, coarse scaled | 15.7 mV | no gain: the shift saturates; decision at ss_cold 0.7 V lost |
| 5 | ten devices in series (1.06-1.08 V), unit back to 1.07 fF | 18.7 mV (14.65 worst of 20) | shipped |

The shift at full trim at ss_cold does not grow with the unit because the latch's input pair
is near weak inversion there, where the imbalance it can balance grows with the logarithm of
the capacitance ratio. Range at ss_cold needs more of the latch's own law (a larger input
overdrive, which the p pair's headroom at ff_hot 0.7 V bounds) or less FIA gain at CKL; both
wait for the gain-referenced CKL. trim_range_up and trim_range_down stay pending with these
figures.
