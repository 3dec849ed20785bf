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
