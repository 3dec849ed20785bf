#!/usr/bin/env python3
import os
import re
import sys
import tomllib
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import ROOT, BenchError, Run, env, main
from trim_law import VCMS, fixture, law, slopes, tag

LIMITS = ROOT / "signoff/keatrip.limits.toml"
FILES = {"res": {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")},
         "cap": {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}}


def corner_header(text, corner):
    """The given header's model sections, temperature and supply moved to another corner of the
    limits file: the process's parameter and corner files, the resistor and capacitor corner,
    .temp and vdd. Everything else (options, seed, mismatch switches) stays as given."""
    process = corner["process"]
    res, res_mix = FILES["res"][corner.get("res")]
    cap, cap_mix = FILES["cap"][corner.get("cap")]
    rules = [
        (r"parameters_fet_\w+?\.spice", "parameters_fet_%s.spice" % process),
        (r"parameters_res_\w+?\.spice", "parameters_res_%s.spice" % res),
        (r"parameters_cap_\w+?\.spice", "parameters_cap_%s.spice" % cap),
        (r"corners/\w\w\.spice", "corners/%s.spice" % process),
        (r"corners/\w\w/specialized_cells\.spice", "corners/%s/specialized_cells.spice" % process),
        (r"res_\w+?__cap_\w+?(__lin)?\.spice", lambda m: "res_%s__cap_%s%s.spice" % (res_mix, cap_mix, m.group(1) or "")),
        (r"(?m)^\.temp .*$", ".temp %g" % corner["temp"]),
        (r"(?m)^\.param vdd=.*$", ".param vdd=%g" % corner["vdd"]),
    ]
    for pattern, new in rules:
        text, n = re.subn(pattern, new, text)
        if n == 0:
            raise BenchError("trim_spread: the header has no line for %s" % pattern)
    for path in re.findall(r"(?m)^\.include\s+\"?([^\"\s]+)", text):
        if not Path(path).exists():
            raise BenchError("trim_spread: %s has no file %s" % (corner["name"], path))
    return text


def body():
    given = Path(env("SIGNOFF_HEADER")).read_text()
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    if len(corners) < 2:
        raise BenchError("trim_spread: the limits file lists %d corners" % len(corners))
    top = Path(env("SIGNOFF_DIR"))
    runs, figures, points, failed = [], {}, {}, []
    for corner in corners:
        folder = top / corner["name"]
        folder.mkdir(exist_ok=True)
        header = folder / "header.spice"
        header.write_text(corner_header(given, corner))
        run = Run("trim_spread", folder=folder, header=header, vdd=corner["vdd"])
        fixture(run)
        law(run, xs=(0.0, 0.25), gain=False)
        # a corner that fails is reported with the others' slopes, and the bench then fails
        try:
            run.run("trim-law slope at three VINN levels, %s" % corner["name"])
            for vcm, slope in slopes(run).items():
                points["%s_%s" % (corner["name"], tag(vcm))] = slope
            figures["node_cap_ff_%s" % corner["name"]] = run.get("node_cap_ff")
        except BenchError as err:
            failed.append("%s: %s" % (corner["name"], err))
        runs.append(run)
    if failed:
        measured = ", ".join("%s %.4g" % item for item in sorted(points.items()))
        partial = ("; over these points alone most over least would be %.3f"
                   % (max(points.values()) / min(points.values())) if len(points) > 1 else "")
        raise BenchError("trim_spread: no spread, %d of %d corners failed (%s); slopes measured (mV per "
                         "unit load): %s%s" % (len(failed), len(corners), " | ".join(failed),
                                               measured or "none", partial))
    most = max(points, key=points.get)
    least = min(points, key=points.get)
    out = {"spread": points[most] / points[least], "slope_max_mv": points[most], "slope_min_mv": points[least]}
    out.update({"slope_mv_" + name: value for name, value in points.items()})
    out.update(figures)
    return out, runs


if __name__ == "__main__":
    main(body)
