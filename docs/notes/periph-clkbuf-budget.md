# kt_clkbuf: delay and current targets not met (open)

Targets from the plan: CLK to CK ~70 ps at tt; ~15 uA at 200 MHz.
Measured (schematic, loads CK 150 fF, CKB 100 fF, CKR 15 fF): CLK to CK rising 123 ps at tt
(168 ps ss 1.62 V -40 C); VDDA current 136 uA at tt, of which 95 uA is C V f of the three loads and
41 uA the buffer's own gates, junctions and crossover current.

Cause: the loads alone cost (150 + 100 + 15) fF x 1.8 V x 200 MHz = 95 uA, so 15 uA can only be the
buffer's own share, and even that needs ~40 fF of internal switched capacitance, too little to drive
150 fF in two stages. The first stage also waits on CLK's 100 ps edge.
A faster sizing was tried (I1 4/8, I2 6/24, I4 4/11, I3 9/22): 103 ps at tt for 17 uA more, and the
skew went to 38 ps at ss_hot. It was not kept.

Status (round one): open. The clock's share of the 150 uA budget has to count the load
capacitance of the core (or the core's clock loads come down); the decision-time budget should carry
~0.12 ns for the clock at tt, not 0.07.

Status (round two): closed for the buffer. The real loads are ~35 fF on CK and ~15 fF on CKB (core of
24 Dec 21:39), not 150/100 fF; the buffer was redesigned for them (periph-clkbuf-load-moved.md):
71 ps CLK to CK at tt, 26.5 uA at 200 MHz including the loads (CK alone is ~13 uA of it), against
51.5 uA for the round-one buffer on the same core.
