# core: trim unit is 3 fF, steps above 0.8 mV away from tt - OPEN

Failure: at tt the first fine step is 1.01 mV (limit 0.8, target 0.5-0.7); 1.76 mV at
ff_hot 0.9 V and 3.5 mV at ss_cold 0.7 V. Range at tt 25.0 mV (target 26).

Cause: a unit is a minimum nfet_01v8 capacitor (0.64 fF) behind a minimum lvt transmission
gate; the gate's own on-channel (pfet_01v8_lvt has L >= 0.35 um) and junctions make the
switched unit 2.97 fF (.ac at the reset point: 31 units on add 92 fF). On LP's own 49 fF
that is x = 0.06 per unit; the trim law at tt (trip 4.0 mV at x = 0.25, 12.1 at x = 1,
23.6 at x = 3) then gives ~1 mV per unit. Full trim is x = 3.4, beyond the x ~ 1 the plan
wanted. The FIA gain at latch trigger, which sets the law's slope, moves 2-3x between
corners in this FIA (core-sscold-no-decision.md), so the step does too.

Fix needed: a smaller switched unit is not available with lvt gates, so the law's slope
must drop (higher and steadier FIA gain at trigger) or LP's own capacitance rise (cost:
decision time and current).
