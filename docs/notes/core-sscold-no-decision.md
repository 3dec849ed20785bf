# core: no decision at ss_cold (VINN 0.9 and 1.1 V) and ss_hot (VINN 1.1 V) - OPEN

Failure: first cut (kick + lift FIA), 5 mV input, code 0, ideal clock: no decision within
the 2.4 ns high phase at ss_cold VINN 0.9 V, ss_cold VINN 1.1 V and ss_hot VINN 1.1 V.
It decides at tt 0.9 V (0.68 ns), ff_hot 1.1 V (0.68 ns) and ss_cold 0.7 V (0.78 ns).

Cause: DP/DN's rise comes from the pMOS pair. At ss_cold with the gate at 1.1 V the lvt
pMOS pair carries ~2 uA (measured: two 3/0.5 lvt pfets, 1.66 uA at 0.52 V source-gate),
and because the reservoir floats the nMOS pair can carry no more than the pMOS pair, so
the whole FIA starves and the outputs stall near 0.4 V, below the latch's lvt threshold
(~0.55 V at -40 C).

Tried: (1) kick only, larger (MIM 4.5x4.5 um from CK): decides at ss_cold 1.1 V (0.70 ns)
but the latch then fires almost at once, FIA gain at trigger ~2, pre-trim offsets to
+/-40 mV. (2) kick driven by a ramp node RMP (pMOS 0.7/0.15 charging the kick plates while
CK is high): decides everywhere tried (tt 0.68 ns, ss_cold 1.1 V 1.66 ns) but the gain at
trigger stays ~2-3: trim step 2.9 mV at tt (law 53 mV per x), pre-trim sigma ~4.7 mV.
(3) MOS kick capacitors (to cut MIM mismatch): too weak in depletion, ramp too slow.

Proposed fix (it changes a convention of the architecture): mirror the FIA: DP/DN reset to VDDA
and falling, lift capacitor on CRB, pMOS-input latch. The nMOS pair is then the one that
must conduct, and lvt nfets conduct over 0.7-1.1 V at every corner (15 uA at 0.7 V,
ss_cold, 3/0.5), while the pMOS pair's headroom only trims the gain.
