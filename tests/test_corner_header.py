#!/usr/bin/env python3
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "benches/lib")]
from keabench import BenchError
from trim_spread import LIMITS, corner_header

CASES = ROOT / "tests/fixtures/corner_headers"
corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
failures = 0


def check(what, ok):
    global failures
    print("%s: %s" % (what, "ok" if ok else "FAILED"))
    failures += not ok


# every corner from every other: signoff's own headers, as its sign-off run wrote them
for start in corners:
    for name, corner in corners.items():
        given = (CASES / ("%s.spice" % start)).read_text()
        check("%s from %s" % (name, start), corner_header(given, corner) == (CASES / ("%s.spice" % name)).read_text())

# a header without its temperature, and a process that is not installed, must fail
tt = (CASES / "tt.spice").read_text()
for what, text, corner in (("no .temp line", tt.replace(".temp 27\n", ""), corners["ss_cold"]),
                           ("process nokit", tt, dict(corners["ss_cold"], process="nokit"))):
    try:
        corner_header(text, corner)
        check(what, False)
    except BenchError:
        check(what, True)
sys.exit(1 if failures else 0)
