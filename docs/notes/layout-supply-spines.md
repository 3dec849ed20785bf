# layout: VDDA and VSSA shorted at the arrays' spines

## Failure

The first whole core drawn by layout/kt_core.tcl did not match its schematic: `signoff extract
signoff/keatrip_core.toml kt_core` stopped with "the ports VDDA and VSSA are shorted (that net
is the substrate's)". Extracting pieces of the drawing on their own (one unit row, two rows,
two rows with each spine) found it: the helper that places the VSSA spine put it 0.8 um
outside the VDDA spine instead of inside, so every unit row's VSSA rail (m2) ran on across
the VDDA spine (m2).

## Fix

The VSSA spine sits 0.8 um inside the VDDA spine (xv_in = xv + s 0.8, s the side's outward
sign). The next extraction matched the schematic; the drawing has not shorted the supplies
since (every signoff run of keatrip_core.toml on 25 Dec 2026 after it passed lvs).
