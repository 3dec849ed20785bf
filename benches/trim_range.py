#!/usr/bin/env python3
"""trim_range: trip points at code 0 and at both full codes (+K, -K) of one mismatch sample.

Figures (specification rows trim_range_up, trim_range_down, trim_covers_offset, pretrim_offset_sigma):
  up_mv      trip(+K) - trip(0): the shift the LP-side array gives (k > 0 raises the trip point)
  down_mv    trip(0) - trip(-K)
  cover_mv   min(trip(+K), -trip(-K)): the margin by which the two full codes bracket zero
  pretrim_mv trip(0), the pre-trim offset (signoff takes its sigma over the samples)
"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import K, Run, main


def body():
    run = Run("trim_range")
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
