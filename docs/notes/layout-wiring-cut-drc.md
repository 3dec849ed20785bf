# layout: DRC and LVS failures while cutting the wiring

## Failure

Failures met while cutting the wiring of the latch nodes and of DP and DN (signoff runs of
keatrip_core.toml on 25 Dec 2026, in this order):

- nwell.2a (Magic and KLayout, six places): with a pair pitch of 9.0 um the n-wells of
  neighbouring pairs were 0.9 apart across the p tap strip between them; the rule is 1.27.
- lvs: XMP_XP and XMP_XN W=6 in the schematic and W=3 in the layout, after the latch
  schematic's cross pMOS grew to 6 um (commit 9830d77); the faults check then reported that no
  lvs item went from pass to fail, since lvs already failed.
- capm.2b_a, capm.11 and met3.6 (six, sixteen and six places): the via stack that takes row
  B's X bar up to the MIM's top plate sat 0.94 um from the MIM's bottom plate (1.2 needed) and
  1.19 from the capacitor (1.34), with a via-sized m3 pad under the 0.24 um2 minimum area;
  and nwell.1 at the latch's n-well strip, which ended where the moved arrays' n-well began.
- met3.6 (24 places): the via2/via3 stacks under the new m4 DP and DN columns.
- met1.2 (32 places in Magic): the vias joining the m1 shields between the input halves'
  drains to the VSSA and VDDA shield buses; the kit's via1 drew its m1 0.33 wide, 0.125 from
  the drain tie strips.
- met2.2 and met4.1: the stacks taking DP and DN down to e5 at 1.9 from the centre left a
  notch in the e5 bus beside the reset's drain via; the m4 run to it left a 0.15 step where it
  met the column's end.

## Fix

- Pair pitch 9.4 um, the p tap strip in the middle of the 1.27 gap.
- The cross pMOS drawn as two 3 um halves side by side (XP and XQ), the second taking its gate
  from the first's contact, the pMOS n-well widened to +-5.3.
- The stack at 9.3 from the inner edge (1.47 from the bottom plate) with a 0.5 x 0.5 m3 pad;
  the latch's n-well strip runs 0.7 past the spine, into the arrays' n-well.
- A 0.3 x 0.9 m3 pad at each stack.
- The shield vias drawn with their m1 0.26 wide across the gap (0.16 from the strips).
- The e5 and a1 stacks at 2.2 from the centre; the column runs 0.15 past e5 and the m4 run
  starts at the column's outer edge.

The next signoff run passed each time; the last passed DRC, LVS, the offset row and the
planted fault.
