#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import K, Run, main, narrow


def body():
    run = Run("trim_range")
    run.quick()
    run.fixture()
    run.start()
    # code 0 within 31 mV of zero (some eight sigma of pre-trim offset); each full-trim point
    # within 0 to 125 mV of it on its own side, where a range of 20 to 47 mV is measured
    run.set_code(0)
    run.search("trip0", span=narrow(3))
    for code, name, sense in ((K, "trip_up", 1), (-K, "trip_down", -1)):
        run.set_code(code)
        run.search(name, center="trip0 / 1000 + %d * %g" % (sense, narrow(2)), span=narrow(2))
    run.run("trim range: trip points at codes 0, +K, -K")
    t0, tu, td = run.get("trip0"), run.get("trip_up"), run.get("trip_down")
    figures = {"up_mv": tu - t0, "down_mv": t0 - td, "cover_mv": min(tu, -td), "pretrim_mv": t0,
               "trip_up_mv": tu, "trip_down_mv": td}
    return figures, [run]


main(body)
