# layout: offset of the drawn core at the slow corners

## Failure

Without mismatch, the schematic core decides +-2 mV right at ss_cold (core_decide deck,
`signoff sim ... --schematic`; also with 20 fF on DP and DN and 54 fF on LP and LN added
alike, and with 0.1 or 0.3 fF more on DN than on DP; the other corners were not run this
way). The extracted core did not: layout/kt_core_offset.sp read +0.69 mV at tt, +3.44 mV at
ss_cold, +3.56 mV at ss_hot and +0.44 mV at ff_hot (signoff run of keatrip_core.toml on
25 Dec 2026 with the latch before commit e18bc90, resolution 0.13 mV).

The first drawing coupled DP and DN very differently: 3.2 against 1.6 fF to PS, 1.5 against
0.4 fF to CRT, 2.8 against 1.3 fF to VMID, 0.95 against 0.1 fF to FT. These were removed:
each input half's drain faces the other pair's, so that every drain column has one source
column and one drain column beside it; the shared channel holds DP and DN between a VSSA and
a VDDA shield and swaps their tracks at x = 0; FT and FB each run the whole channel width;
the channel columns are mirrored pairs with the static VMID column between DP/DN and the
devices at the row ends, which differ left and right; the reservoir MIM is turned so that
its plate is symmetric. After that every coupling of DP matches DN's mirror within 0.15 fF
(the largest: LN 1.217 against LP's 1.070 fF, CKB 0.073 against 0.054 fF).

With that latch the offset at ss stayed: averaging every DP/DN coupling with its mirror in
the extracted netlist turned +3.44 mV at ss_cold into -3.19 mV, and in the averaged netlist
0.1 fF more on DN was enough to turn the decisions at +2 mV (ss_cold; ngspice runs of the
run's own deck with the edited netlist). What was left was not one asymmetry but the size of
any: a tenth of a femtofarad, 0.4% of DP's wiring, was worth about 3 mV at the input at ss.

## Fix

The latch of commit e18bc90 (stronger resets, and an nfet 1/0.5 on each of DP and DN with
source and drain on CKL, which gives back the charge that the input pair takes from DP/DN
when CKL fires) is drawn in the same geometry, the kick cancel devices mirrored outside the
cross pair. With it the extracted core's offset is +0.31 mV at tt, +0.69 mV at ss_cold,
+1.56 mV at ss_hot and +0.06 mV at ff_hot (signoff run of keatrip_core.toml on 25 Dec 2026
after e18bc90, which passed with the row at 2.0 mV). The wiring on DP and DN (26 fF each
against the 3 fF estimate of spice/kt_core_wireload.spice) is unchanged, and what it does to
the preamplifier's gain at CKL is not measured yet. Less of it would need the small reset
devices moved next to the input rows, so that DP and DN no longer run from the latch at
y = 7 um to the small pMOS at 52 um.
