# Crossings: the short benches outside the four corners

The four corners of the limits file pair slow devices with high R and C and fast devices with
low R and C, at the supply that suits each. Before the corners count as closed, each block's
shortest bench was run once at three crossings that the specification's ranges allow:

| crossing | process | VDDA | temperature | R and C |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.62 V | 125 C | low |
| ss_cold_lowrc | ss | 1.62 V | -40 C | low |
| ff_hot_highrc | ff | 1.98 V | 125 C | high |

The runs used a copy of signoff/keatrip.toml whose included limits carry these three corners as
extra [[corner]] entries; the copies were kept outside the project, because the limits file is
locked. Each bench ran once with `signoff sim ... --corner NAME`, nominal circuit, decision at
VINN 0.9 V, schematic netlists. They were run first on commit ab8f667 and again on 255a42b after
the latch changed (stronger resets, kick cancel devices); inswitch_ron was not run again, since
kt_inswitch did not change.

## Results

| bench (figure) | ff_hot_lowv | ss_cold_lowrc | ff_hot_highrc | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| inswitch_ron (ron_max_ohm, limit 500), ab8f667 | 179.9 | 438.6 | 109.8 | 162.8 | 438.6 | 263.1 | 109.8 |
| trim_polarity (polarity_mv, at least 1), ab8f667 | 3.37 | 2.55 | 2.81 | 2.38 | 1.95 | 3.13 | 3.60 |
| trim_polarity, 255a42b | 4.26 | 3.28 | 3.78 | | | | |
| decision (t_dec_ns, VINN 0.9 V, limit 2.0), ab8f667 | 1.350 | 1.795 | 1.155 | 1.293 | 1.850 | 1.632 | 1.096 |
| decision, 255a42b | 1.320 | 1.693 | 1.057 | | | | |
| supply (idd_ua, limit 150 at tt only), ab8f667 | 141.5 | 119.4 | 178.3 | 142.2 | 118.7 | | 180.0 |
| supply, 255a42b | 148.7 | 126.2 | 187.2 | | | | 188.3 |

The four right-hand columns are from the sign-off run of 8bace27 (same netlists as ab8f667),
except supply at ss_cold and ff_hot, which that run does not make (the row is typical only);
those two were run here with the same copy. Of the four corners only supply at ff_hot was run
again on 255a42b.

No block stops working at the crossings, and every figure meets its row:

- The input switches depend on the process and temperature only: R and C leave R_on unchanged
  (438.6 Ohm at ss, -40 C, either R and C).
- The trim polarity follows the capacitance corner. With high C the wiring and junction load on
  LP/LN grows, so the eight fine units move the trip point 22% less at ff 1.98 V (2.81 against
  3.60 mV at ab8f667); with low C at ss, -40 C they move it 31% more (2.55 against 1.95 mV).
- The decision is slowest at ss, -40 C, and low R and C speed it by 55 ps. Fast devices at
  1.62 V and 125 C fall between tt and ss_hot.
- The supply current at ff, 1.98 V, 125 C is 178-188 uA. The specification states the current
  at the typical corner only, so this misses no row; it is the figure for the datasheet's
  maximum.

## Not run

The coarse trim boundary is the block most exposed to passives against transistors: the MIM
follows the C corner and the MOS units follow the process, so ff devices with high C make the
coarse element largest against the units, where a gap at m = F to F + 1 would count as a step.
trim_step and trim_range are not short benches and were not run at the crossings; trim_step at
ff_hot_highrc is the run to make next.
