# core: VMID takes up to 80 ns to settle after a fast supply ramp

## Failure

vmid_startup ramps VDDA from 0 in 10 ns and in 1 us, with the clock running and kt_vmid loaded
by kt_fia (whose reset switches tie DP/DN to VMID every cycle), the latch inputs and the clock
buffer. VMID always starts and ends at 1.070 V (tt), 1.085 V (ss_cold), 1.110 V (ss_hot) and
1.082 V (ff_hot). After the 1 us ramp it is within 1% before VDDA has finished rising. After
the 10 ns ramp it reaches 1% of its final value 45 ns (tt), 65 ns (ss_cold), 80 ns (ss_hot) and
35 ns (ff_hot) after VDDA has, against the project bound of 30 ns: kt_cal makes its first
counted comparison six cycles after RESET falls with CAL_EN high (two synchroniser cycles and
four discarded comparisons), and nothing in the plan keeps RESET high longer once the supply is
up.

## Cause

VMID rises nearly linearly, about 20 mV/ns at ss_hot (0.32 V at 10 ns, 0.73 V at 30 ns, 1.05 V
at 60 ns): it is slew-limited, charged only by the bias resistor's few microamps into the MIM
decoupling capacitor and the DP/DN capacitance behind the reset switches. The diode stack only
takes current once VMID is near its final value.

## Fix

Not made yet. Either a start-up device that charges VMID while it is
well below its final value and is off in operation, or a smaller decoupling capacitor where the
reset charge allows, or a rule that RESET stays high for at least 20 cycles after VDDA is in
range, which the datasheet would state and the bound would then include.

Run: vmid_startup at tt, ss_cold, ss_hot and ff_hot, nominal (circuit of commit ab8f667, benches
of the commit that adds them).

## Attempts on the extracted core

`signoff sim` of vmid_startup at ss_hot, nominal, extracted core, VMID bias lowered (R_BIAS
L = 220, commit 9830d77 and after):

| | decoupling MIM | after the 10 ns ramp |
|---|---|---|
| as drawn | 10 x 10 um | 104.9 ns |
| 1 | 5 x 5 um | 49.9 ns |
| 2 | 3 x 3 um | 39.9 ns |

Neither meets 30 ns, and neither is kept: how far VMID moves while DP/DN reset onto it with the
smaller capacitor is not checked yet. The lowered bias (about 4.5 uA, for the p pair's
headroom at VINN 0.7 V hot) made the start-up slower than the 79.9 ns first measured.
