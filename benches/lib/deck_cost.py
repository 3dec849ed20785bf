#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
deck, log = run_dir / "run.sp", run_dir / "run.log"
if not deck.exists() or not log.exists():
    sys.exit("deck_cost: no run.sp or run.log in %s" % run_dir)
seconds = log.stat().st_mtime - deck.stat().st_mtime
cycles = [float(m) for m in re.findall(r"^\s*cycles\s*=\s*(\S+)", log.read_text(errors="replace"), re.M)]
if not cycles:
    print("cycles = 0")
print("run_seconds = %.4g" % seconds)
if cycles and cycles[-1] > 0:
    print("sec_per_cycle = %.4g" % (seconds / cycles[-1]))
