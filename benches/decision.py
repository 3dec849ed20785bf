#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import K, PERIOD, Run, main, narrow


def body():
    """Each side at full trim, its trip point found, then 1 mV above and below it: the time from
    the CLK pin's rising edge at 50% to |LP - LN| at VDDA/2 in the judged cycle; the slowest
    of the four. A decision the wrong way fails the run."""
    run = Run("decision")
    run.saves += ["xdut.lp", "xdut.ln"]
    run.fixture()
    run.start()
    names = []
    for code in (K, -K):
        side = "p" if code > 0 else "n"
        run.set_code(code)
        # full trim moves the trip point 20 to 47 mV its own way: searched within 0 to 125 mV
        run.search("trip_%s" % side, center=(1 if code > 0 else -1) * narrow(2), span=narrow(2))
        for sign, tag in ((1, "above"), (-1, "below")):
            name = "tdec_%s_%s" % (side, tag)
            run.control.append("let vin = trip_%s / 1000 + %g" % (side, sign * 1e-3))
            run.alter("vdiff", "vin")
            run.advance(2)                       # one settling and one judged cycle
            run.read_decision("dd")
            want = 1 if sign > 0 else 0
            run.control += [
                "if dd ne %d" % want, "echo \"SEARCH_RAILED %s decided the wrong way\"" % name, "end",
                "let t_rise = tstop - %g" % (PERIOD - 1.5e-9),   # judged cycle's CLK edge is 3.5 ns
                "let dl = abs(v(xdut.lp) - v(xdut.ln))",
                "meas tran %s trig v(clk) val=%.4g rise=1 from=$&t_rise targ dl val=%.4g rise=1 from=$&t_rise"
                % (name, run.vth, run.vth),
            ]
            run.control.append("let %s = %s * 1e9" % (name, name))
            run.result(name)
            names.append(name)
    run.run("decision time at full trim, 1 mV beyond the trip point")
    figures = {"t_dec_ns": max(run.get(n) for n in names)}
    figures.update({n + "_ns": run.get(n) for n in names})
    return figures, [run]


main(body)
