#!/usr/bin/env python3
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "benches/lib")]
from keabench import BenchError
from exit_transient import false_trips
from vmid_startup import settling

P = 5e-9
EXITS = [(1e-9, 20.05e-9), (41e-9, 62.55e-9)]     # CAL_EN rise and fall of two exits
END = 80e-9
failures = 0


def check(what, ok):
    global failures
    print("%s: %s" % (what, "ok" if ok else "FAILED"))
    failures += not ok


def wave(blank_after, trip, dec_before=1.0):
    """Rows (time, cal_en, blank, trip, dec) every 10 ps: BLANK falls blank_after[i] after exit i's
    CAL_EN fall; trip(t, blank) gives TRIP."""
    rows = []
    for n in range(int(END / 10e-12)):
        t = n * 10e-12
        cal = any(on <= t < off for on, off in EXITS)
        blank = any(on <= t < off + after for (on, off), after in zip(EXITS, blank_after))
        dec = dec_before if cal or blank else 0.0
        rows.append([t, 1.8 * cal, 1.8 * blank, trip(t, blank, dec), 1.8 * dec])
    return rows


def count(rows):
    return len(false_trips(rows, EXITS, 0.9, 5 * P))


# clean exits: TRIP = DEC OR BLANK, BLANK falls after 2.5 cycles
check("clean exits read 0", count(wave([12.5e-9] * 2, lambda t, b, d: 1.8 * (b or d > 0))) == 0)
# a 50 ps TRIP pulse 1 ns after the second exit's BLANK fell
check("a short pulse counts", count(wave([12.5e-9] * 2, lambda t, b, d: 1.8 * (b or 76.05e-9 < t < 76.1e-9))) == 1)
# TRIP held high one cycle past BLANK (a shorted decision still in the flop), first exit only
check("a held decision counts", count(wave([12.5e-9] * 2, lambda t, b, d: 1.8 * (b or 32.55e-9 <= t < 37.6e-9))) == 1)
# TRIP high while BLANK is high is the fail-safe, not a false trip
check("TRIP under BLANK is not counted", count(wave([12.5e-9] * 2, lambda t, b, d: 1.8 * b)) == 0)
# TRIP falling 90 ps after BLANK, within the same edge, is not a pulse
check("the OR's own delay is not counted",
      count(wave([12.5e-9] * 2, lambda t, b, d: 1.8 * (b or any(off <= t < off + 12.59e-9 for _, off in EXITS)))) == 0)
# BLANK that never falls counts for each exit
check("BLANK stuck high counts", count(wave([100e-9, 100e-9], lambda t, b, d: 1.8)) == 2)
# no decision of 1 held on the shorted inputs: the run shows nothing and must fail
for what, rows in (("DEC 0 at the exit", wave([12.5e-9] * 2, lambda t, b, d: 1.8 * b, dec_before=0.0)),
                   ("an empty waveform", []),
                   ("a garbled row", [[0, 0, 0, 0]] * 10)):
    try:
        count(rows)
        check(what + " fails", False)
    except BenchError:
        check(what + " fails", True)

# VMID settling: an exponential with tau = 10 ns sampled every 5 ns settles within 1% at
# tau ln(100) = 46.05 ns, so at the sample at 50 ns
times = [n * P for n in range(1, 200)]
values = [1.07 * (1 - math.exp(-t / 10e-9)) for t in times]
settled, final = settling(times, values)
check("exponential settles at 50 ns", abs(settled - 50e-9) < 1e-12 and abs(final - 1.07) < 1e-6)
# an overshoot that comes back: the last entry into the band counts
values2 = [v + (0.05 if 100e-9 <= t < 110e-9 else 0) for t, v in zip(times, values)]
check("a late excursion counts", abs(settling(times, values2)[0] - 110e-9) < 1e-12)
for what, args in (("a run that ends still moving", (times, [t * 1e6 for t in times])),
                   ("too few samples", (times[:5], values[:5])),
                   ("unequal lengths", (times, values[:-1]))):
    try:
        settling(*args)
        check(what + " fails", False)
    except BenchError:
        check(what + " fails", True)
sys.exit(1 if failures else 0)
