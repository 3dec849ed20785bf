# layout: CKL on one latch node more than the other

## Failure

With the latch's gate channel ordered LP's gates, DP|DN, LN's gates, CKL, the CKL bus ran
beside the LN-gate bus only: the extraction gave CKL 0.73 fF to LN and 0.40 fF to LP. The
extracted core then decided INP above INN in every cycle of the core_decide deck at tt,
ss_hot and ff_hot for INP - INN = +-2 mV (the deck that preceded layout/kt_core_offset.sp;
signoff run of keatrip_core.toml on 25 Dec 2026). Adding 0.33 fF from CKL to LP in the
extracted netlist restored the right decisions at tt, so the 0.33 fF of CKL imbalance alone
was worth more than 2 mV: CKL's edge lands on LP and LN as they begin to regenerate.

## Fix

The gate channel is CKL, LP's gates, DP|DN, LN's gates, CKL (both CKL buses joined on the
centre line), so that CKL, DP and DN each see LP and LN alike, and the tail is split in two
mirrored halves. The next extraction gave CKL 0.159 fF to each of DP and DN and no CKL
imbalance on LP/LN above 0.05 fF, and the decisions at tt and ff_hot came right. With the
kick cancel devices of commit e18bc90 (source and drain on CKL) CKL has 0.440 fF to each of
DP and DN.
