# layout: wiring on the latch nodes

## Failure

The first drawing put 64 fF of wiring on each of LP and LN (36 fF to VSSA, 6 fF to the coarse
element's plate BC, 4.8 fF to VDDA, 2.3 fF to the FB columns beside the X spines, 0.1 fF to
each unit's plate P) where the core's wiring estimate (since removed) put 8 fF; the extracted
core then decided too late at ss_cold. Extracting pieces of the drawing on their own (Magic,
the signoff's extraction settings) found where it was:

| piece (one side) | X wiring |
|---|---|
| one row of nine units on its own X rail (m2, 16.6 um) | 4.72 fF, 3.59 of it to VSSA |
| the rail alone, with the row's p tap strip beside it | 1.63 fF |
| one unit alone (gate stack: poly contact, li, m1, via, m2 pad) | 0.33 fF |
| the coarse rows A and B | 7.7 and 5.6 fF (BC 2.6 and 1.8) |
| the latch's pMOS drains and their bus at y = 1.3 | 3.6 fF, 2.6 of it to VDDA |

So a unit cost 0.52 fF: its gate stack and 1.4 um of rail. A bare rail costs about 0.08 fF/um
whatever its metal (m2, m3 or m4, 0.14 or 0.3 wide, within 12%): the fringe to the substrate
dominates, and only length and sharing help.

## Fix

- The units are drawn in pairs of rows on one X rail: the upper row mirrored above the rail,
  so that two varactors share one gate contact stack and one rail column. Four pairs of rows of
  eight (63 units and one dummy, the column above the last unit having no varactor, which would
  share that unit's gate); end dummies at both ends of every row as before. One pair of 16
  units extracts 4.80 fF on X, 0.30 fF a unit. The rail ends at the last unit column.
- The p tap strips lie between pairs, 1.27 from the n-wells on each side (nwell.2a), at a
  pair pitch of 9.4 um; the latch's VSSA tap joins an array VSSA rail by m2.
- The plate BC runs 0.52 below the coarse rows' X bars instead of 0.14, except at the outer
  end where the m3 jogs land; the MIM's top plate is reached by m4 from the end of row B's X
  bar (4 um) instead of 11.6 um of m4 from the spine.
- The X spines moved from +-9.6 to +-10.0 (1.1 from the FB columns) and the VDDA and VSSA
  spines 0.4 in, so the core is 0.8 um narrower.
- Each unit's plate bridge lies below the end of the varactor's gate rather than over it.

Per-net wiring (`signoff extract signoff/keatrip_core.toml kt_core`, 25 Dec 2026):

| | before | after |
|---|---|---|
| LP | 64.2 fF (VSSA 35.6, BC 6.0, VDDA 4.8, FB 2.3) | 49.2 fF (VSSA 23.1, VDDA 5.1, BC 4.9, FB 1.7) |
| LN | 64.6 fF | 49.5 fF |

The "after" drawing has the 6 um cross pMOS of the latch schematic of commit 9830d77 (drawn as
two 3 um halves), which alone added 1.6 fF to each of LP and LN. The signoff run of
keatrip_core.toml with this drawing (and the DP/DN changes of the note on their wiring) passed:
DRC, LVS, the offset row at 0.56, 1.06, 1.69 and 0.44 mV at tt, ss_cold, ss_hot and ff_hot,
the planted fault caught; the core is 54.2 x 52.35 um (2837 um2, from 2879).

Still above the 25 fF that the decision time wants. What is left, per side: the 63 unit gate
stacks and rails (about 19 fF, of which 6.3 fF to the units' own plates, mostly from their
contact columns beside the gate), the two coarse rows (13.9 fF: the twelve 1.26 um gate
contacts of MC_C0 and MC_C1 and their bars, and 1.7 fF of the MIM's top plate to BC and
the substrate), the 47 um spine, and the latch's own pMOS drains (VDDA 3.8 fF). Less would need
fewer or larger units, or a coarse element with shorter gates: circuit changes, not wiring.
