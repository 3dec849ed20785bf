#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import F, Run, main, narrow

MAGS = [0, 1, F - 1, F, F + 1, F + 2, 2 * F, 2 * F + 1]
FINE = [(0, 1), (F - 1, F), (F + 1, F + 2), (2 * F, 2 * F + 1)]


def body():
    run = Run("trim_step")
    run.quick()
    run.fixture()
    run.start()
    # Each code after the first of a pair is searched within 3.9 mV of its neighbour (a step of
    # 0.8 mV is the limit), the coarse boundary within 15.6 mV (its fold: more than 7.3 mV at
    # ff_hot VINN 0.7 V railed a 7.8 mV bracket), the first code of a pair
    # within 62.5 mV of code 0's trip point, and code 0 within 31 mV of zero.
    run.set_code(0)
    run.search("trip_p0", span=narrow(3))
    for side in ("p", "n"):
        sign = 1 if side == "p" else -1
        prev = "trip_p0"
        for m in MAGS[1:]:
            name = "trip_%s%d" % (side, m)
            run.set_code(sign * m)
            if m in (1, F, F + 2, 2 * F + 1):
                run.search(name, center="%s / 1000" % prev, span=narrow(6))
            elif m == F + 1:
                run.search(name, center="%s / 1000" % prev, span=narrow(4))
            else:
                run.search(name, center="trip_p0 / 1000 + %d * %g" % (sign, narrow(2)), span=narrow(2))
            prev = name
    run.run("trim steps at the first and last fine step of each coarse setting, both sides")

    def trip(side, m):
        return run.get("trip_p0" if m == 0 else "trip_%s%d" % (side, m))

    figures = {}
    counted = []
    for side, sense in (("p", 1.0), ("n", -1.0)):
        for a, b in FINE:
            step = sense * (trip(side, b) - trip(side, a))
            figures["step_%s%d_%d_mv" % (side, a, b)] = step
            counted.append(abs(step))
        boundary = sense * (trip(side, F + 1) - trip(side, F))
        figures["fold_%s_mv" % side] = boundary
        counted.append(max(boundary, 0.0))
    figures = dict([("max_step_mv", max(counted))] + list(figures.items()))
    return figures, [run]


main(body)
