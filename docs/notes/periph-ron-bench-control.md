# benches/inswitch_ron.sp: a .control block made the bench fail

Seen: the first version ended with `.control / set num_threads=1 / run / .endc`. In ngspice -b the
DC sweep ran twice (once for the dot cards, once for `run`), and in the second pass the
`.meas ... param=` line (ron_max_ohm) printed "failed"; signoff counts a failed measure as a fault.

Cause: batch mode runs the dot-card analyses and then the control block.

Fix: no .control block in the bench; signoff's own .spiceinit sets num_threads=1. The local copies in
build/run_periph read a .spiceinit with `set num_threads=1`.
