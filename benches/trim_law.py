#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import PERIOD, BenchError, Run, main

VCMS = (0.7, 0.9, 1.1)
XS = (0.0, 0.25, 1.5)        # ideal load on LP over LP's own capacitance
SPAN = (-0.05, 0.25)         # trip-point bracket, V


def tag(value):
    return ("%g" % value).replace(".", "p")


def node_cap():
    """LP's own capacitance in reset (CK low, LP at VDDA), from a small-signal current into LP."""
    run = Run("trim_law")
    run.transient = False
    run.fixture()
    run.lines += ["icap 0 xdut.lp dc 0 ac 1"]
    run.control += ["ac lin 1 1g 1g",
                    "let node_cap_ff = imag(1 / v(xdut.lp)) / (2 * 3.14159265 * 1e9) * 1e15"]
    run.result("node_cap_ff")
    run.run("LP's own capacitance at the reset operating point", tag="node_cap")
    return run.get("node_cap_ff"), run


def body():
    c_lp, cap_run = node_cap()
    run = Run("trim_law")
    run.saves += ["xdut.ckl", "xdut.xcore.dp", "xdut.xcore.dn"]
    run.fixture()

    # IDEAL LOAD ON LP
    # A 1 fF capacitor driven with v(LP); its current, mirrored into LP with gain x C_LP / 1 fF,
    # makes an ideal capacitor that one alter resizes.
    run.lines += ["ecx cxm 0 xdut.lp 0 1", "vcxs cxm cxr dc 0", "ccx cxr 0 1f", "fcx xdut.lp 0 vcxs 0"]
    run.start()
    run.set_code(0)
    center, span = (SPAN[0] + SPAN[1]) / 2, (SPAN[1] - SPAN[0]) / 2
    for vcm in VCMS:
        v = tag(vcm)
        run.alter("vvinn", vcm)
        for x in XS:
            run.control.append("alter fcx gain = %g" % (x * c_lp))
            run.advance(2)
            run.search("trip_%s_x%s" % (v, tag(x)), center=center, span=span, bits=14)

        # FIA GAIN WHEN CKL FIRES, x = 0
        run.control.append("alter fcx gain = 0")
        for sign, side in ((1, "hi"), (-1, "lo")):
            run.control.append("let vin = trip_%s_x0 / 1000 + %g" % (v, sign * 0.5e-3))
            run.alter("vdiff", "vin")
            run.advance(2)
            run.control += [
                "let t_rise = tstop - %g" % (PERIOD - 1.5e-9),
                "let ddiff = v(xdut.xcore.dp) - v(xdut.xcore.dn)",
                "meas tran dd_%s_%s find ddiff when v(xdut.ckl)=%.4g rise=1 from=$&t_rise" % (v, side, 0.1 * run.vdd)]
            run.result("dd_%s_%s" % (v, side))
    run.run("trim law: trip point against an ideal capacitor on LP at three VINN levels")

    figures = {"node_cap_ff": c_lp}
    slopes = []
    for vcm in VCMS:
        v = tag(vcm)
        t0 = run.get("trip_%s_x0" % v)
        slope = (run.get("trip_%s_x0p25" % v) - t0) / 0.25
        gain = (run.get("dd_%s_hi" % v) - run.get("dd_%s_lo" % v)) / 1e-3
        figures["slope_mv_%s" % v] = slope
        figures["shift_mv_x1p5_%s" % v] = run.get("trip_%s_x1p5" % v) - t0
        figures["gain_at_ckl_%s" % v] = gain
        figures["latch_law_mv_%s" % v] = slope * gain
        slopes.append(slope)
    if min(slopes) <= 0:
        raise BenchError("trim law: a load on LP did not raise the trip point (slopes %s mV)" % slopes)
    figures = dict([("spread", max(slopes) / min(slopes))] + list(figures.items()))
    return figures, [cap_run, run]


main(body)
