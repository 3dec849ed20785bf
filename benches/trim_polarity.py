#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import Run, main


def body():
    run = Run("trim_polarity")
    run.quick()
    run.fixture()
    run.start()
    for code, name in ((0, "trip0"), (8, "trip_p8"), (-8, "trip_n8")):
        run.set_code(code)
        run.search(name)
    run.run("trim polarity: trip points at codes -8, 0, +8")
    t0, tp, tn = run.get("trip0"), run.get("trip_p8"), run.get("trip_n8")
    return {"polarity_mv": min(tp - t0, t0 - tn), "up8_mv": tp - t0, "down8_mv": t0 - tn}, [run]


main(body)
