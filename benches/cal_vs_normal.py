#!/usr/bin/env python3
"""cal_vs_normal: CAL-mode balance point against normal-mode trip point at the same code (design
review, finding R12).

The bench top kt_comparator_inj (kt_comparator with a source in series with INP between the input
switches and the core) is used in both modes. CAL mode: CAL_EN high, both inputs on VINN through its
1 kOhm, and the balance point searched on the inner source. Normal mode: CAL_EN low, the inner source
at zero, and the trip point searched on VINP. At codes 0, +K and -K.
Figure: cal_vs_normal_mv, the largest |difference| (project budget 0.2 mV).
"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import K, Run, main

CODES = (0, K, -K)


def body():
    run = Run("cal_vs_normal")
    run.fixture(top="kt_comparator_inj")
    run.start()
    for code in CODES:
        tag = "%s%d" % ("n" if code < 0 else "p", abs(code))
        run.set_code(code)
        run.alter("vcal", run.vdd)
        run.search("cal_" + tag, source="vinj")
        run.alter("vinj", 0.0)
        run.alter("vcal", 0.0)
        run.search("norm_" + tag, source="vdiff")
        run.alter("vdiff", 0.0)
    run.run("CAL-mode balance point against normal-mode trip point")
    diffs = {}
    for code in CODES:
        tag = "%s%d" % ("n" if code < 0 else "p", abs(code))
        diffs["diff_%s_mv" % tag] = run.get("cal_" + tag) - run.get("norm_" + tag)
    figures = {"cal_vs_normal_mv": max(abs(v) for v in diffs.values())}
    figures.update(diffs)
    return figures, [run]


main(body)
