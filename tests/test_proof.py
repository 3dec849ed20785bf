#!/usr/bin/env python3
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/lib"))
from keabench import BenchError, Run

# The macro at tt from signoff's own header and the leaf netlists of `make netlists`; once the
# search has converged the clock may stop, so that the latch decides no more and DEC holds.
HEADER = ROOT / "tests/fixtures/corner_headers/tt.spice"
CELLS = ["kt_inswitch", "kt_clkbuf", "kt_vmid", "kt_core_lvs", "kt_srlatch", "kt_retime_ff", "kt_or2"]


def search(folder, stop_clock, mute=False):
    """mute: the deck's own stop at a wrong trial is taken out, so that only the count of right
    trials, read back by keabench, can catch it."""
    run = Run("test_proof", folder=folder, header=HEADER, vdd=1.8)
    run.fixture()
    run.lines = [l.replace("vclk clk 0", "vclk clk0 0") for l in run.lines]
    run.lines += ["vgate gate 0 dc 1", "bclk clk 0 v = v(clk0) * v(gate)"]
    run.start()
    run.set_code(0)
    run.search("trip0", span=8e-3, bits=10)
    if stop_clock:
        run.control.insert(run.control.index("let want = 1 - dd"), "alter vgate dc = 0")
    if mute:
        for i, line in enumerate(run.control):
            if line.startswith('echo "DECISION_UNPROVEN'):
                run.control[i:i + 2] = ['echo "muted"', 'echo "muted"']
    run.run("proof of decision, clock %s" % ("stopped" if stop_clock else "running"))
    return run


with tempfile.TemporaryDirectory() as tmp:
    netlist = Path(tmp) / "cells.spice"
    netlist.write_text("".join((ROOT / "build/netlist" / ("%s.spice" % c)).read_text() for c in CELLS))
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    failures = 0
    run = search(tmp, stop_clock=False)
    ok = run.get("proof_trip0") == 4 and abs(run.get("trip0")) < 1
    print("clock running, trip point %.4f mV, proven: %s" % (run.get("trip0"), "ok" if ok else "FAILED"))
    failures += not ok
    try:
        search(tmp, stop_clock=True)
        print("clock stopped after the search: not caught, FAILED")
        failures += 1
    except BenchError as err:
        ok = "DECISION_UNPROVEN trip0 trial 1" in str(err)
        print("clock stopped after the search: %s" % ("caught at trial 1, ok" if ok else "FAILED (%s)" % err))
        failures += not ok
    try:
        search(tmp, stop_clock=True, mute=True)
        print("clock stopped, the deck's stop taken out: not caught, FAILED")
        failures += 1
    except BenchError as err:
        ok = "proof trials read right" in str(err)
        print("clock stopped, the deck's stop taken out: %s" % ("caught by the count, ok" if ok else "FAILED (%s)" % err))
        failures += not ok
sys.exit(1 if failures else 0)
