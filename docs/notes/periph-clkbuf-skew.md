# kt_clkbuf: CK/CKB skew up to 88 ps in the first sizing

Seen: CK = I2(N1) (two inversions from CLK), CKB = I3(I4(N1)) (three). With I4 at 1.5/3 and I3 at
4/12 the bench gave CKB's fall 59 to 88 ps after CK's rise (tt, ss 1.62 V 125 C), and CKB's rise
55 ps after CK's fall at ss 1.62 V -40 C; the limit is 30 ps at every corner.

Cause: the CKB path's extra stage I4 ran at fanout ~5, so it cost a whole stage delay; and the falling
CK edge (I2's nfet) against the rising CKB edge (I4 nfet then I3 pfet) drifts apart at -40 C, where the
pfet is the weaker device.

Fix: I4 at 3/8 (fanout ~2, fast), I3 at 6/15 (stronger nfet for CKB's fall, stronger pfet for its
rise), I2 at 4/14 (strong pfet for CK's evaluate edge, weaker nfet so that CK falls with CKB rising).
Skew is now -18 to +23 ps over tt, ss_cold, ss_hot, ff_hot (schematic, nominal).

Superseded (round two): the three-stage CKB path is gone; CKB = I3(TG(CLK)) with an always-on
transmission gate in place of I1, so both phases pass two stages (periph-clkbuf-load-moved.md).
