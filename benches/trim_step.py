#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import F, Run, main

MAGS = [0, 1, F - 1, F, F + 1, F + 2, 2 * F, 2 * F + 1]
FINE = [(0, 1), (F - 1, F), (F + 1, F + 2), (2 * F, 2 * F + 1)]


def body():
    run = Run("trim_step")
    run.quick()
    run.fixture()
    run.start()
    codes = [0] + [m for m in MAGS[1:]] + [-m for m in MAGS[1:]]
    for code in codes:
        run.set_code(code)
        run.search("trip_%s%d" % ("n" if code < 0 else "p", abs(code)))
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
