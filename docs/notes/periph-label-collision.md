# periph: two label pins on one point shorted a source to VDDA

## Failure

In kt_clkbuf the window NOR's MN_WA was placed so that its source pin fell on the same point
as MP_NA's source pin. xschem joins label pins by position, so MN_WA's source became VDDA and
CKE sat at about 1 V in reset, with the FIA's tails half on. The netlist shows it
(`XMN_WA CKE CKB VDDA VSSA`), the simulation only as a wrong gain.

## Fix

The window devices were moved to their own columns. After the fix the netlists of kt_fia,
kt_latch, kt_vmid and kt_clkbuf were compared device by device and terminal by terminal with
the intended connections (no difference), and no two different labels share a point in them.
