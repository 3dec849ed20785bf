#!/usr/bin/env python3
"""hysteresis: memory of the last decisions in the trip point (design review, finding R2).

At code 0, the trip point is searched twice; before every trial the input is held 10 cycles at
+20 mV (ten decisions of TRIP = 1), then at -20 mV (ten of TRIP = 0), and the trial is the very next
decision. Kickback through a slow input switch would leave a memory of the last decisions.
Figure: hyst_mv = |trip after ones - trip after zeros| (project budget 0.1 mV).
"""
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import Run, main


def body():
    run = Run("hysteresis")
    run.fixture()
    run.start()
    run.set_code(0)
    run.search("trip_after_ones", pre=(20e-3, 10), settle=0)
    run.search("trip_after_zeros", pre=(-20e-3, 10), settle=0)
    run.run("trip point after ten decisions of each sign")
    a, b = run.get("trip_after_ones"), run.get("trip_after_zeros")
    return {"hyst_mv": abs(a - b), "trip_after_ones_mv": a, "trip_after_zeros_mv": b}, [run]


main(body)
