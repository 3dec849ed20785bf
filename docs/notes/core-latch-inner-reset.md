# core: latch inner nodes kept the last decision

## Failure

The StrongARM latch first had no reset on its inner nodes SP and SN, to save the current of
recharging them. In reset they came back only through the cross nMOS, to below VDDA - Vtn, and
the loser's node more slowly, so each decision left its sign on the next. At full trim, 1 mV
beyond the trip point, the decision bench then saw the latch decide the wrong way at ss_cold
and ss_hot at every VINN, and trim_step read steps of -0.8 to 1.27 mV where the law gives
0.1-0.5 mV (the first whole sign-off run with this core, commit 5aba940).

## Fix

Two 0.42/0.15 pMOS reset SP and SN to VDDA while CKL is low. With them the decision bench
decided at ss_hot at every VINN (1.58-1.68 ns) and at ss_cold 0.9 V (1.85 ns), and the checked
steps read 0.24-0.85 mV (sign-off run of commit 8bace27). They cost a few microamperes, which
the clock buffer's smaller drivers paid back (supply 142.2 uA at tt). At ss_cold 0.7 and 1.1 V
the latch still does not decide within the phase at full trim: pending.
