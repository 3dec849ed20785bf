#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import K, Run, main, narrow

# Codes 0 and full trim on each side: a part runs at whatever code it accepted, and the loaded
# latch node is the slowest to reset.
CODES = (0, K, -K)

# The input moves at 2.2 ns into the cycle, once the latch has decided, so a step settles for
# 2.85 ns (seven to eight time constants of 1 kOhm into the input's 360 fF) before the judged
# edge. TRIP read there still holds the previous cycle's decision, so each trial is read one
# cycle later (settle = 1), and its ten pre-decisions come right before it.
PHASE = 2.2e-9

# The pre-decisions sit PRE beyond the plain trip point and outside the search bracket, so
# they keep their sign wherever the trip point moves inside it, and the step to a trial
# leaves under 3 uV unsettled. A pre-step of 20 mV measures the source's settling instead.
PRE = 3e-3
SPAN = 2e-3
BITS = 8                 # 4 mV / 2^8 = 0.016 mV


def tag(code):
    return "%s%d" % ("n" if code < 0 else "p", abs(code))


def body():
    run = Run("hysteresis")
    run.fixture()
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
        run.search("ones_" + t, pre=("pre_hi", 10), settle=1, center=center, span=SPAN, bits=BITS)
        run.search("zeros_" + t, pre=("pre_lo", 10), settle=1, center=center, span=SPAN, bits=BITS)
    run.run("trip point after ten decisions of each sign")

    # after zeros minus after ones: positive when the last decisions pull the trip point their way
    figures = {}
    for code in CODES:
        t = tag(code)
        ones, zeros = run.get("ones_" + t), run.get("zeros_" + t)
        figures["hyst_%s_mv" % t] = zeros - ones
        figures["trip_after_ones_%s_mv" % t] = ones
        figures["trip_after_zeros_%s_mv" % t] = zeros
    worst = max(abs(figures["hyst_%s_mv" % tag(code)]) for code in CODES)
    return dict([("hyst_mv", worst)] + list(figures.items())), [run]


main(body)
