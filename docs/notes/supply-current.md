# supply: 186.7 uA at tt on the extracted core, against 150 uA

## Failure

The supply bench (code +K, VINN 0.9 V, the input alternating 10 mV either side of the trip
point, mean VDDA current over 100 cycles at 200 MHz) read 186.7 uA at tt with the extracted
core (commit 2dc00e6). On the schematic it read 142.2 uA (commit 8bace27). The specification
allows 150 uA.

## Where the current goes

VDDA was split into one source per block in a copy of the bench's netlist (kt_core's extracted
devices sorted by the nets they touch, kt_clkbuf by the net each stage drives), same stimulus,
tt, cycles 40 to 140 of a run started from the operating point. That copy reads 191.2 uA in
all, against 186.7 uA in the bench.

| block | uA |
|---|---|
| latch: LP reset devices (full trim on LP) | 33.7 |
| latch: LN reset devices | 20.5 |
| latch: cross pMOS on LP / LN | 18.9 / 10.0 |
| latch: inner resets SP / SN | 11.2 / 9.6 |
| latch, total | 103.9 |
| FIA (reservoir refill, tail switches, reset to VMID) | 15.3 |
| kt_clkbuf, loads included | 54.1 |
| kt_vmid | 3.6 |
| kt_srlatch | 3.5 |
| kt_retime_ff | 5.9 |
| kt_or2 driving TRIP (TRIP toggles every cycle in this bench) | 4.9 |
| kt_or2 for SHORT, kt_inswitch, trim array inverters | below 0.1 |

kt_clkbuf by stage: CKL driver 15.5, CKL delay devices 5.6, refill-pulse delay chain 5.6,
first inverter 5.3, CK 5.7, CKB 3.7, CKEB 4.4, CKE 3.5, CKP 2.5, CKPB 1.4, CKR 1.0.

Most of the clock current is the core's own load. Summing the extracted wiring and the gate
area on each clock net gives CK 12 fF, CKB 8 fF, CKL 52 fF (latch tail, LP/LN and inner
resets, kick cancel), CKE 6 fF, CKEB 18 fF, CKP 2 fF and CKPB 4 fF: 103 fF, or 37 uA at
1.8 V and 200 MHz before the buffer's own gates and crossover current. The latch is 104 uA
against the 75 uA for latch and arrays in the architecture's budget (Budgets), because the drawn LP/LN wiring
(49 fF each) and the trim load at full trim are charged from the rail every cycle.

The same split at code 0 (no trim load, the input 10 mV either side of zero, decisions
alternating) reads 171.2 uA, with the latch at 84.5 uA (LP and LN resets 20.4 uA each). Full
trim therefore costs about 19 uA, and the macro misses 150 uA even untrimmed.

## Attempts in the clock buffer and the periphery

Each was run in a copy of the supply bench's circuit (kt_comparator with the extracted core of
commit 2dc00e6, tt, code +K, VINN 0.9 V, the input 10 mV either side of the trip point,
80 ns, current over the last 40 ns), which reads 186.1 uA as drawn. CLK to CKL is taken at
50%. The decision (|LP - LN| at half of VDDA, at 10 mV) took at most 1.29 ns as drawn and
with 1 and 3, and 1.33 ns with 2. The decisions alternated every cycle in each of these runs.

| | change | supply (uA) | CLK to CKL rise / fall (ps) | kept |
|---|---|---|---|---|
| as drawn | | 186.1 | 689 / 698 | |
| 1 | delay devices long only where they set the timed edge: D1, E1 and E3 pMOS and D2, E2 nMOS at L 1.0 and 0.65, the others 0.42/0.15 | 184.3 | 677 / 343 | no |
| 2 | first inverter 3/2 (sharper N1, less crossover in CK and the delay chain), CKR inverter 0.42/0.42, delay devices L 0.75, kt_retime_ff's local clock and output pMOS halved | 185.5 | 711 / 670 | no |
| 3 | kt_or2 at half size (NOR pMOS 1.68, nMOS 0.42, output 1.5/3) | 183.3 | 689 / 698 | no |

- 1 saves 1.8 uA, but CKL then falls 355 ps sooner, which moves the latch's reset against
  the FIA's, and the rows that follow the reset (trim_range, hysteresis) were not run.
- 2 saves 0.6 uA and fires CKL 22 ps later.
- 3 saves 2.8 uA on TRIP, which toggles every cycle in this bench. The same cell drives
  SHORT (about 230 fF of switch gates, now 0.17-0.25 ns), whose edge would take about twice
  as long, and exit_transient was not run.

Together they would give about 5 uA. The buffer's own share (its gates, junctions and
crossover) is about 17 uA of its 54 uA, and sizing recovers little of it.

The time at which CKL fires moves the current little: with CKL rising 146 ps later the same
copy read 187.2 uA. A variant with CKL 206 ps earlier read 161.5 uA, but there the trip point
had moved outside the 10 mV steps and every decision went the same way (LN low), so it is not
a saving; its split shows TRIP, the SR latch and the flop idle and the latch at 92 uA with
only LN swinging.

## Status

Not met after three attempts; supply_current stays at 186.7 uA (tt; the bench read 186.68 uA
again on commit 987dbbc, whose circuit is that of 2dc00e6). The blocks around the
core can give about 5 uA. Reaching 150 uA needs the latch and its wiring to come down by
about 35 uA.
