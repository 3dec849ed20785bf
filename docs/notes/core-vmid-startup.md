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

## Time constant and hold

In the bench's own waveform (ss_hot, 10 ns ramp, commit 2dc00e6) VMID slews at about
13 mV/ns up to 0.92 V and then closes on its final value with a time constant of 20 ns. With
C_DEC 3x3 um the time constant is 10 ns, and with no C_DEC at all 9 ns, so the rest of VMID's
load is about 165 fF (mostly DP/DN, about 58 fF each, tied to VMID through the reset switches
while CK is low) and VMID's source resistance about 53 kOhm at ss_hot (the resistor and the
stack's own conductance at about 3.5 uA). After a 10 ns ramp the error at the end of the ramp
must then be under about 50 mV with the 10x10 um MIM, or under about 220 mV with 3x3 um, for
VMID to be within 1% 30 ns later.

C_DEC also sets how far VMID moves within a cycle. The value the FIA starts from (VMID just
before CLK rises) read 1.0777 V at ss_hot with 10x10 um, 1.1017 V with 3x3 um and 1.1187 V
with none, and VMID dips during the evaluation as the reset switches open.

## Attempts after the extracted core

Runs 1 and 2 used a copy of the bench's 10 ns half (kt_clkbuf, kt_vmid and the
extracted kt_core of commit 2dc00e6, ss_hot, nominal, the bench's settling rule), so that
kt_vmid could be varied without rebuilding; run 3 is the bench itself.

| | change | after the 10 ns ramp (ss_hot) | VMID before CLK rises | kept |
|---|---|---|---|---|
| 1a | follower boost: an nMOS from VDDA to VMID whose gate a sensor (lvt 0.42/4 against a 0.42/20 pMOS pull-up) holds high while VMID is low; C_DEC 3x3 um | 44.9 ns | 1.1017 V | no |
| 1b | sensor of regular Vt (0.42/1, then 0.42/2) against a 0.42/10 pull-up (1.1 uA at tt), 2x2 um MIM from VDDA to the sensor node; C_DEC 3x3 um | 39.9 / 44.9 ns | 1.1038 V | no |
| 2 | three more branches of R_BIAS and ten-device stacks, joined to VMID by a transmission gate until a 4x4 um MIM, charged by a 0.42/20 pMOS, passes an inverter's threshold; C_DEC 10x10 um | 174.9 ns | 1.0776 V | no |
| 3 | a second branch equal to the first (R_BIAS2, ten more lvt 0.42/0.15), C_DEC 3x3 um (commit c8c05d9) | 24.9 ns (bench; own copy 29.9 ns); ss_cold 24.9 ns | 1.0833 V (bench) | no |

- 1: the resistor alone brings VMID to 0.55-0.8 V by the end of the ramp, so the sensor
  trips before the boost has done much; its trip sits near the sensor's threshold and cannot
  be put within a few percent of VMID at every corner without a reference as good as VMID
  itself. The last 25% then settles with the 10 ns time constant.
- 2: the replica holds VMID 25 mV below its value with the clock running, because the charge
  that DP/DN return to VMID at each reset lifts VMID by about 33 mV through the single
  branch's 53 kOhm and only a quarter as much through four branches. When the window closes
  (165 ns at ss_hot) VMID still has 2% to go at the 20 ns time constant.
- 3: met the start-up bound at ss_hot and ss_cold (24.9 ns; VMID 1.0833 V against 1.0777 V
  at ss_hot), but VMID held worse. operating_points on commit c8c05d9 read the DP/DN common
  mode at CKL 45.1 mV above VMID at tt and 58.0 mV at ss_hot, against 25.9 and 46.6 mV on the
  one-branch circuit (commit b093cf1) and the 50 mV of fia_cm_at_ckl. VMID at CKL fell from
  1.0287 to 1.0155 V at tt, since it dips further during the evaluation with the smaller
  MIM. The p pair's margin at VINN 0.7 V ss_hot read -53.8 mV against -52.2 mV. The second
  branch also costs about 3.6 uA at tt. Reverted.

## Status

Not met after three attempts. With the circuit of commit 2dc00e6 (kept on this branch) the
bench reads 104.9 ns at ss_hot (run on 2dc00e6), 94.9 ns at ss_cold, 64.9 ns at tt and
49.9 ns at ff_hot. Meeting the start-up bound and the hold together needs VMID's conductance
raised in proportion to its capacitance: with C_DEC kept at 10x10 um, about four equal
branches (estimated from the time constants above, not simulated), or about 11 uA more at
tt, which the supply budget cannot pay. The other way is a clocked C_DEC (on VMID only while
CK is high, when DP/DN are off it), which needs a clock pin on kt_vmid and was not simulated.
