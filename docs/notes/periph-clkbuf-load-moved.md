# kt_clkbuf: resized for the real clock loads, then out of skew when the core's CK load grew

Seen: round one sized kt_clkbuf for CK 150 fF and CKB 100 fF (periph-clkbuf-budget.md). The core's
real loads (build/netlist/kt_fia.spice, kt_latch.spice of 24 Dec 20:59, ~1.5-2 fF per um of gate plus
~5 fF wiring) were CK 7 um (~17 fF) and CKB 7.4 um (~18 fF); on those loads the old buffer drew 44 uA
(loads included) with 35 ps of skew at tt. A two-stage design for them (CK = I2(I1(CLK)), CKB =
I3(TG(CLK)), I1 1.4/2.5, I2 2/4.5, TG 1/1, I3 1.5/2.6) gave 65 ps CLK to CK, skew -19..+12 ps over
the four corners and 14 uA. Then the core of 21:39 put two 3x3 um MIM kickback capacitors from CK to
DP/DN and 2 um latch reset pfets on CK (CK ~35 fF, CKB ~15 fF): CK rose 96 ps after CLK at tt and the
skew went to -30..-48 ps (limit 30).

Cause: the buffer was sized to a load that the core's designer was still changing; CK grew twice, CKB
shrank, and the CK path (two stages) fell behind the CKB path.

Fix: I1 3/5, I2 5/9.5, I3 1.5/1.6 (weaker pfet so CKB rises with CK's slower fall), TG and IR kept.
Bench build/run_periph2/clk.tmpl (kt_clkbuf on its own supply driving kt_core at code 0 and
kt_retime_ff, CLK 200 MHz with 100 ps edges, cycle 3), core of 21:39:

| corner | CLK to CK rise / fall (ps) | skew CKB fall - CK rise / CKB rise - CK fall (ps) | buffer current, loads included (uA) |
|---|---|---|---|
| tt 1.80 V 27 C | 71 / 79 | -10 / -11 | 26.5 |
| ss 1.62 V -40 C | 95 / 111 | -7 / -14 | 25.3 |
| ss 1.62 V 125 C | 94 / 101 | -12 / -14 | 25.9 |
| ff 1.98 V 125 C | 61 / 63 | -16 / -8 | 32.3 |

The old buffer on the same core: 82 ps, skew +17..+31 ps (ss_hot rise 31 ps, over the limit),
51.5 uA at tt. Rule kept: rerun clk.tmpl whenever the core's CK or CKB gates or capacitors change.

Macro supply current, supply bench at tt (code +K, 100 cycles): 97.4 uA with the round-one buffer and
NAND latch (own run, build/run_periph2/exp/sup_old), 73.4 uA with this buffer and the new kt_srlatch
(signoff sim), both on the core of 21:39. The trip point at +K in that bench moved from 15.0 to
27.9 mV with the clock: the trim range depends on the CK/CKB edges, so trim_range must be rerun.
