# core: latch stalls as the FIA's common mode keeps falling

## Failure

With the FIA integrating for the whole high phase, the n pair outran the p pair after CKL at
VINN 1.1 V: DP/DN's common mode fell from about VMID to 0.6-0.7 V while the StrongARM latch
was still deciding, its input pair lost its overdrive, and LP/LN stayed near 1.1-1.3 V to the
end of the phase (tt, ss_cold and ss_hot at 1.1 V, 1 mV input).

## Fix

The FIA's tail switches now close only from CK rising to CKL rising (CKE = NOR(CKB, CKL) from
kt_clkbuf). Once the latch fires, the island floats off the pairs and DP/DN hold their
difference and common mode while the latch decides. The latch then decided at every tt and
ss_hot point in 1.1-1.2 ns from CLK; the gain that the trim sees is the gain at CKL, by
construction.

The figures are from plain decks of the FIA, latch and clock buffer while designing, not kept
in the repository; the sign-off run of commit 8bace27 (README) is the state now.
