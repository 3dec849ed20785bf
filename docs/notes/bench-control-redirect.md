# Bench: every trip-point search railed at -80 mV

Seen: the first run of trim_range at tt ended with all three searches at the lower end of their
bracket, and a file named `0.9` in the run folder.
Cause: in ngspice's control language `>` is output redirection, so
`let dd = v(trip)[n - 1] > 0.9` stored the raw voltage in dd and wrote it to a file; any non-zero
voltage then read as a one.
Fix: comparisons in control lines use the word operators (`gt`, `lt`, `eq`, `ne`) in
benches/lib/keabench.py and every bench.
