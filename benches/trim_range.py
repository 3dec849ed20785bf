#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import K, Run, main


def body():
    run = Run("trim_range")
    run.quick()
    run.fixture()
    run.start()
    for code, name in ((0, "trip0"), (K, "trip_up"), (-K, "trip_down")):
        run.set_code(code)
        run.search(name)
    run.run("trim range: trip points at codes 0, +K, -K")
    t0, tu, td = run.get("trip0"), run.get("trip_up"), run.get("trip_down")
    figures = {"up_mv": tu - t0, "down_mv": t0 - td, "cover_mv": min(tu, -td), "pretrim_mv": t0,
               "trip_up_mv": tu, "trip_down_mv": td}
    return figures, [run]


main(body)
