#!/usr/bin/env python3
"""The benches' top kt_comparator_inj must equal the macro kt_comparator but for its one injection
source (design review, finding R1). Compares the two subcircuits after removing comments, the source
line, its port VINJ and the renamed node INPS. Prints 'inj_top: equal' and exits 0, or says what differs
and exits 1."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def body(path, name):
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)           # join continuation lines
    lines = [l.split() for l in text.splitlines() if l.strip() and not l.lstrip().startswith("*")]
    start = [i for i, l in enumerate(lines) if l[:2] == [".subckt", name]]
    end = [i for i, l in enumerate(lines) if l[:1] == [".ends"]]
    if len(start) != 1 or not end:
        sys.exit("inj_top: no single .subckt %s in %s" % (name, path))
    return lines[start[0]:end[-1] + 1]


macro = body(ROOT / "spice/kt_comparator.spice", "kt_comparator")
inj = body(ROOT / "benches/lib/kt_comparator_inj.spice", "kt_comparator_inj")
sources = [l for l in inj if l[0].lower() == "binj"]
if len(sources) != 1 or sources[0][1:] != ["INP", "INPS", "v", "=", "v(VINJ)"]:
    sys.exit("inj_top: the injection source is missing or not 'binj INP INPS v = v(VINJ)'")
rest = []
for l in inj:
    if l[0].lower() == "binj":
        continue
    l = ["INP" if w == "INPS" else w for w in l if w != "VINJ"]
    l = [w.replace("kt_comparator_inj", "kt_comparator") for w in l]
    rest.append(l)
if rest != macro:
    for a, b in zip(rest, macro):
        if a != b:
            print("inj_top: differs:\n  bench top: %s\n  macro:     %s" % (" ".join(a), " ".join(b)))
            break
    else:
        print("inj_top: differs in length (%d against %d lines)" % (len(rest), len(macro)))
    sys.exit(1)
print("inj_top: equal")
