#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import K, Run, main, narrow

CODES = (0, K, -K)

# A step on VINP moves at 2.2 ns into the cycle, after the latch has decided, and settles for
# 2.85 ns through its 1 kOhm before the judged edge; TRIP then still shows the previous cycle,
# so each trial is read one cycle later (settle = 1). In CAL mode the bench's source vinj sits
# between the input switches and the core (kt_comparator_inj).
PHASE = 2.2e-9

# Where a decision leaves a memory a trip point is a band, and a plain search lands anywhere in
# it: each mode is searched after four decisions of each sign, placed PRE beyond the
# normal-mode trip point, and like is compared with like.
PRE = 4e-3
SPAN = 3e-3
BITS = 9                 # 6 mV / 2^9 = 0.012 mV
HISTORY = 4

# VINP sits this far from VINN while CAL_EN is high, as a user's input may: if the inputs were
# not shorted, the CAL-mode trip point would move by as much and the figure would fail.
VINP_IN_CAL = 50e-3


def tag(code):
    return "%s%d" % ("n" if code < 0 else "p", abs(code))


def body():
    run = Run("cal_vs_normal")
    run.fixture(top="kt_comparator_inj")
    run.start(first_stop=PHASE)
    for code in CODES:
        t = tag(code)
        run.set_code(code)
        run.advance(2)
        # code 0 within 31 mV of zero, full trim within 0 to 125 mV of zero on its own side
        run.search("plain_" + t, settle=1, span=narrow(2 if code else 3),
                   center=(code > 0) * narrow(2) - (code < 0) * narrow(2))
        center = "plain_%s / 1000" % t
        run.control += ["let pre_hi = %s + %g" % (center, PRE), "let pre_lo = %s - %g" % (center, PRE)]
        for mode, source in (("cal", "vinj"), ("norm", "vdiff")):
            run.alter("vcal", run.vdd if mode == "cal" else 0.0)
            run.alter("vdiff", VINP_IN_CAL if mode == "cal" else 0.0)
            run.alter("vinj", 0.0)
            run.advance(2)
            for history, pre in (("ones", "pre_hi"), ("zeros", "pre_lo")):
                run.search("%s_%s_%s" % (mode, history, t), source=source, settle=1, pre=(pre, HISTORY),
                           center=center, span=SPAN, bits=BITS)
            run.alter(source, 0.0)
    run.run("CAL-mode balance point against normal-mode trip point")

    figures = {}
    for code in CODES:
        for history in ("ones", "zeros"):
            cal = run.get("cal_%s_%s" % (history, tag(code)))
            norm = run.get("norm_%s_%s" % (history, tag(code)))
            figures["diff_%s_%s_mv" % (history, tag(code))] = cal - norm
    worst = max(abs(v) for v in figures.values())
    return dict([("cal_vs_normal_mv", worst)] + list(figures.items())), [run]


main(body)
