#!/usr/bin/env python3
import itertools
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import K, BenchError, Run, env, main

TEMPS = (-40.0, 125.0)
VDDS = (1.62, 1.98)
VCMS = (0.7, 1.1)
SPAN = 20e-3          # trip-point bracket about zero, V
BITS = 11             # 40 mV / 2^11 = 0.0195 mV
CODE_BITS = 8         # -K..K in eight halvings
TC = 0.01             # thermometer: 1 mA into 1 kOhm with this tc1, 1 V at 27 C


def tag(value):
    return ("%g" % value).replace(".", "p").replace("-", "m")


def body():
    run = Run("hold_drift")
    run.quick()
    run.saves += ["vdda", "vinn_s", "therm"]
    run.fixture()
    run.lines += ["itherm 0 therm dc 1m", "rtherm therm 0 1k tc1=%g" % TC]
    run.start()
    run.control.append("let therm_hold = v(therm)[length(v(therm)) - 1]")
    run.result("therm_hold")

    # ACCEPTED CODE AT THE CORNER'S OWN CONDITIONS
    # The sign of the decision at zero input brackets the code: TRIP = 1 means the trip point lies
    # below zero, so the code must rise.
    run.control += ["let clo = %d" % -K, "let chi = %d" % K, "let bs = 0", "while bs lt %d" % CODE_BITS,
                    "let cmid = floor((clo + chi) / 2)"]
    run.alter("vdiff", 0.0)
    run.alter("vcode", "cmid")
    run.advance(2)
    run.read_decision("dd")
    run.control += ["if dd", "let clo = cmid", "else", "let chi = cmid", "end", "let bs = bs + 1", "end"]
    run.result("clo")
    run.result("chi")
    for name in ("clo", "chi"):
        run.alter("vcode", name)
        run.advance(1)
        run.search("trip_" + name, span=SPAN, bits=BITS)

    # One decision at zero input carries the input's memory of earlier decisions (a few tenths
    # of a millivolt), so near zero the halving can land one code off: the neighbour beyond
    # the pair (or, where the pair brackets zero, beyond its nearer code) is searched too.
    run.control += ["let cx = clo - 1", "if abs(trip_chi) lt abs(trip_clo)", "let cx = chi + 1", "end",
                    "if trip_clo gt 0", "let cx = clo - 1", "end", "if trip_chi lt 0", "let cx = chi + 1", "end",
                    "if abs(cx) gt %d" % K, "let cx = %d * sgn(cx)" % K, "end"]
    run.result("cx")
    run.alter("vcode", "cx")
    run.advance(1)
    run.search("trip_cx", span=SPAN, bits=BITS)
    run.control += ["let held = clo", "let tnear = trip_clo",
                    "if abs(trip_chi) lt abs(tnear)", "let held = chi", "let tnear = trip_chi", "end",
                    "if abs(trip_cx) lt abs(tnear)", "let held = cx", "let tnear = trip_cx", "end"]
    run.result("held")
    run.result("tnear")
    run.control.append("set held_code = \"$&held\"")

    # HELD CODE AT THE ENDS OF TEMPERATURE, SUPPLY AND VINN
    # Each point is a new transient: the temperature reaches the devices only when an analysis
    # starts, and the supply is the parameter vdd, which every source and the code driver follow.
    points = list(itertools.product(TEMPS, VDDS, VCMS))
    names = []
    for temp, vdd, vcm in points:
        name = "trip_%s_%s_%s" % (tag(temp), tag(vdd), tag(vcm))
        run.control += ["alterparam vdd = %g" % vdd, "reset", "option temp = %g" % temp]
        run.start()
        run.control.append("alter vcode dc = $held_code")
        run.alter("vvinn", vcm)
        run.advance(2)
        run.search(name, span=SPAN, bits=BITS)
        for vector, node in (("vdda_" + name, "vdda"), ("vinn_" + name, "vinn_s"), ("therm_" + name, "therm")):
            run.control.append("let %s = v(%s)[length(v(%s)) - 1]" % (vector, node, node))
            run.result(vector)
        names.append(name)
    run.run("trip point at a held code over temperature, supply and VINN")

    # known answers: each transient ran at its own temperature, supply and VINN
    def celsius(vector):
        return 27 + (run.get(vector) - 1) / TC

    if abs(celsius("therm_hold") - float(env("SIGNOFF_TEMP"))) > 0.01:
        raise BenchError("hold_drift: the code was found at %.2f C" % celsius("therm_hold"))
    for (temp, vdd, vcm), name in zip(points, names):
        ran = (celsius("therm_" + name), run.get("vdda_" + name), run.get("vinn_" + name))
        if abs(ran[0] - temp) > 0.01 or abs(ran[1] - vdd) > 1e-6 or abs(ran[2] - vcm) > 1e-6:
            raise BenchError("hold_drift: %s ran at %.2f C, VDDA %g, VINN %g" % ((name,) + ran))
    trips = {int(round(run.get(c))): run.get("trip_" + c) for c in ("clo", "chi", "cx")}
    if not min(trips.values()) <= 0 <= max(trips.values()):
        raise BenchError("hold_drift: the trip points at codes %s do not bracket zero (%s mV)"
                         % (list(trips), list(trips.values())))

    figures = {"drift_mv": max(abs(run.get(n)) for n in names), "held_code": int(round(run.get("held"))),
               "held_trip_mv": run.get("tnear")}
    figures.update({n + "_mv": run.get(n) for n in names})
    return figures, [run]


main(body)
