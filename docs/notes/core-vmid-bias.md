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
less over the corners. With a 0.42/3 lvt diode VMID read 1.00-1.12 V; the diode is now ten
lvt 0.42/0.15 devices in series, built of the latch inputs' own short device, and VMID reads
1.06-1.08 V at the four corners (operating point of kt_vmid with the sign-off's corner
headers). With it the ff_hot 0.7 V slope fell from 91 to 44 mV per unit of load (sign-off run
of commit 8bace27). That point still has the lowest gain at CKL (1.5) and the steepest trim
law; it is the strongest point of the trim budget, and trim_step there gives way first, as the
plan orders.

The figures of the failure are from single `signoff sim` runs of trim_law while designing.
