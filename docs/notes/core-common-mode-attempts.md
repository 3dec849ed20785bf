# core: gain at latch trigger follows the input common mode - OPEN

Seen (full sign-off run of 24 Dec, first cut): at tt the FIA's gain at latch trigger is 1.4 at VINN
0.7 V (latch fires 0.09 ns after CK), 5.0 at 0.9 V and 7.3 at 1.1 V (1.23 ns). At 0.7 V the trim
step near code 0 is then ~6.9 mV and the calibration row misses (residual 4.38 mV); at 1.1 V and the
slow corners heavy codes, or the whole FIA, do not decide.
Cause: DP/DN are lifted by the kick capacitors (CK to DP/DN, ~0.6 V) and by the pMOS pair's charge from
CLIFT; at 0.7 V the pMOS pair is strong and the nMOS pair weak, so DP/DN pass the lvt latch inputs'
threshold at once; at 1.1 V the nMOS pair pulls the kick back down and the pMOS pair starves.
Attempts (noise bench at tt, code 0, gain at trigger / integration time, own runs in
build/run_lead/var_*):
1. kick 2x2 um: 0.7 V 8.5 / 0.38 ns, but no decision at 1.1 V.
2. kick 2.5x2.5 um: 0.7 V 3.9 / 0.19 ns, 0.9 V 10.5 / 0.71 ns, no decision at 1.1 V.
3. regular-Vt latch inputs: 0.7 V 2.2 / 0.14 ns, 1.1 V 10.2 / 2.15 ns (at the end of the phase).
   Lift capacitor 4x4 um: 0.7 V 1.9 / 0.09 ns, 1.1 V 7.3 / 1.79 ns.
No sizing of this FIA holds both ends of the common-mode range: the first cut keeps kick 3x3 um.
Fix to try next (the core designer's proposal, core-sscold-no-decision.md): mirror the FIA (DP/DN reset
to VDDA and falling, the lift on CRB, a pMOS-input latch), so that the lvt nMOS pair, which conducts
over 0.7-1.1 V at every corner, carries the common-mode motion.
