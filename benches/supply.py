#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import K, PERIOD, Run, main


def body():
    run = Run("supply")
    run.saves += ["vdda#branch"]
    run.fixture()
    run.start()
    run.set_code(K)
    run.search("trip_pt")
    run.control += ["let t_from = tstop + %g" % (20 * PERIOD), "let cyc = 0"]
    run.control += ["while cyc lt 120",
                    "let vin = trip_pt / 1000 + 0.01 * (1 - 2 * (cyc - 2 * floor(cyc / 2)))"]
    run.alter("vdiff", "vin")
    run.advance(1)
    run.control += ["let cyc = cyc + 1", "end",
                    "let t_to = t_from + %g" % (100 * PERIOD),
                    "meas tran iavg avg vdda#branch from=$&t_from to=$&t_to",
                    "let idd = -iavg * 1e6"]
    run.result("idd")
    run.run("supply current, 100 cycles alternating 10 mV about the trip point at full trim")
    return {"idd_ua": run.get("idd"), "trip_mv": run.get("trip_pt")}, [run]


main(body)
