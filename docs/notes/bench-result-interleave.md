# bench: a result echoed mid-run was cut by ngspice's own message

## Failure

Three calibrate runs of the first full run at K = 127 stopped with "could not convert string to
float: '-155:'". The deck echoed `RESULT scode = ...` while the transient was paused, and
ngspice's "condition met: stop when time = ..." message landed on the same line, so the value
read back was part of the message. The run failed, as it must, but gave no figure.

## Fix

keabench now collects the names of the results and echoes them all at the end of the control
section, each line ending in " ;", and reads only lines of that form. A result name must not be
a node name: the supply bench's search was named `trip`, which at the end of the run read the
node TRIP instead (the bench then stopped with "result trip was not printed"); it is `trip_pt`.
