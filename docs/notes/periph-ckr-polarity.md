# kt_clkbuf: CKR came out as the complement of CLK

Seen: first cut of kt_clkbuf, CKR = IR2(IR1(N1)) with N1 = not CLK. The bench (build/run_periph,
CLK 200 MHz, 100 ps edges) measured CKR rising 2.7 ns after CLK rose, that is, on CLK's falling edge.

Cause: three inversions from CLK to CKR (I1, IR1, IR2); CKR must be in phase with CK so that the
retiming flop samples on the falling edge of CLK.

Fix: CKR = IR(N1), one inverter (0.84/1.68) after N1: two inversions, as for CK. CLK to CKR is now
118 ps rising and 129 ps falling at tt.
