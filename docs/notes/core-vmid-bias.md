# core: VMID moved with the corner and starved the p pair at ff_hot

## Failure

kt_vmid first biased its diode from a pMOS with its gate on VSSA. That current rises by about
80% from ss to ff at 1.98 V, so VMID read 0.88 V at ss_cold and 1.09 V at ff_hot. At ff_hot
with VINN 0.7 V the p pair's source starts near INN + |Vtp| = 1.05-1.1 V, so DP/DN at VMID
left it no drain-source voltage: the FIA's gain at CKL fell below 1 and the trim-law slope
there was 131 mV per unit of added load against 9-25 at the other corners. A wider diode
(lower VMID everywhere) mended ff_hot but halved the latch's own trim law, and the range at
ss_cold fell to 11 mV at x = 1.5.

## Fix

The diode is now fed by a 150 um high-poly resistor (about 6.5 uA), whose current moves far
less over the corners: VMID is 0.85-0.97 V across the four corners with a 0.42/1.5 to 0.42/3
diode. The ff_hot 0.7 V point still has the lowest gain (0.6-1.0 at CKL) and the steepest trim
law; it is the strongest point of the trim budget and the first row to give way (trim_step at
ff_hot), as the plan orders.
