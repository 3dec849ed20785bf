# Bench: alter took no value inside the search loop

Seen: "no assignment found" from `alter vcode dc = $&c` and a stop "in the past", in a search written
with a control vector named `c` and loops nested two deep.
Cause: ngspice's constants plot already owns short names (c, e, i, k, pi and more), and `$&`
substitution inside a loop nested in another loop, or in a second .control block, came out empty.
Fix: control vectors never take those names, each deck has a single .control block, and the
searches are written without nested loops (benches/lib/keabench.py builds one flat loop per search).
