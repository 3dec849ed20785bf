#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import PERIOD, BenchError, Run, main

VCMS = (0.7, 0.9, 1.1)
XS = (0.0, 0.25, 1.5)        # ideal load on LP over LP's own capacitance
SLOPE_X = 0.25
# trip-point brackets (center, half span, bits), V: about zero at x = 0, above the x = 0 point with load
BRACKETS = {0.0: (None, 8e-3, 10), 0.25: (10e-3, 12e-3, 11), 1.5: (30e-3, 40e-3, 12)}


def tag(value):
    return ("%g" % value).replace(".", "p")


def fixture(run):
    """The macro, LP's own capacitance in reset (CK low, LP at VDDA) from a small-signal current
    into LP, and an ideal load on LP: a 1 fF capacitor driven with v(LP), whose current, mirrored
    into LP with gain x C_LP / 1 fF, makes a capacitor that one alter resizes."""
    run.saves += ["xdut.ckl", "xdut.xcore.dp", "xdut.xcore.dn"]
    run.fixture()
    run.lines += ["icap 0 xdut.lp dc 0 ac 1",
                  "ecx cxm 0 xdut.lp 0 1", "vcxs cxm cxr dc 0", "ccx cxr 0 1f", "fcx xdut.lp 0 vcxs 0"]
    run.control += ["ac lin 1 1g 1g",
                    "let node_cap_ff = imag(1 / v(xdut.lp)) / (2 * 3.14159265 * 1e9) * 1e15"]
    run.result("node_cap_ff")


def law(run, xs=XS, gain=True):
    """Trip points against the ideal load at the three VINN levels; with gain, the FIA's gain when
    CKL fires (x = 0, the input 0.5 mV either side of the trip point)."""
    run.quick()
    run.start()
    run.set_code(0)
    for vcm in VCMS:
        v = tag(vcm)
        run.alter("vvinn", vcm)
        for x in xs:
            run.control += ["let gx = %g * $rv_node_cap_ff" % x, "alter fcx gain = $&gx"]
            run.advance(2)
            center, span, bits = BRACKETS[x]
            if center is not None:
                center = "trip_%s_x0 / 1000 + %g" % (v, center)
            else:
                center = 0.0
            run.search("trip_%s_x%s" % (v, tag(x)), center=center, span=span, bits=bits)
        if not gain:
            continue
        run.control.append("alter fcx gain = 0")
        for sign, side in ((1, "hi"), (-1, "lo")):
            run.control.append("let vin = trip_%s_x0 / 1000 + %g" % (v, sign * 0.5e-3))
            run.alter("vdiff", "vin")
            run.advance(2)
            run.control += [
                "let t_rise = tstop - %g" % run.phase,
                "let ddiff = v(xdut.xcore.dp) - v(xdut.xcore.dn)",
                "meas tran dd_%s_%s find ddiff when v(xdut.ckl)=%.4g rise=1 from=$&t_rise" % (v, side, 0.1 * run.vdd)]
            run.result("dd_%s_%s" % (v, side))


def slopes(run):
    """Trim-law slope (mV per unit of load over LP's own capacitance) at each VINN level."""
    found = {}
    for vcm in VCMS:
        v = tag(vcm)
        found[vcm] = (run.get("trip_%s_x%s" % (v, tag(SLOPE_X))) - run.get("trip_%s_x0" % v)) / SLOPE_X
    if min(found.values()) <= 0:
        raise BenchError("trim law: a load on LP did not raise the trip point (slopes %s mV)" % found)
    return found


def body():
    run = Run("trim_law")
    fixture(run)
    law(run)
    run.run("trim law: trip point against an ideal capacitor on LP at three VINN levels")

    found = slopes(run)
    figures = {"spread": max(found.values()) / min(found.values()), "node_cap_ff": run.get("node_cap_ff")}
    for vcm in VCMS:
        v = tag(vcm)
        gain = (run.get("dd_%s_hi" % v) - run.get("dd_%s_lo" % v)) / 1e-3
        figures["slope_mv_%s" % v] = found[vcm]
        figures["shift_mv_x1p5_%s" % v] = run.get("trip_%s_x1p5" % v) - run.get("trip_%s_x0" % v)
        figures["gain_at_ckl_%s" % v] = gain
        figures["latch_law_mv_%s" % v] = found[vcm] * gain
    return figures, [run]


if __name__ == "__main__":
    main(body)
