# bench: a temperature set while a transient was paused did not reach the devices

## Failure

A known-answer deck (an nfet diode at 10 uA) read the same gate voltage before and after
`option temp=-40` followed by `resume`: 0.8165 V at 27 C both times, while a new analysis after
the same command read 0.824 V at -40 C and 0.755 V at 125 C. A trip-point search that changes
temperature inside one transient would therefore have measured 27 C throughout.

## Cause

ngspice applies the temperature to the device models when an analysis starts; `resume`
continues the old one.

## Fix

hold_drift starts a new transient for every point: `alterparam vdd`, `reset` (which also
reloads the netlist's own `.temp`), then `option temp`, then `tran`. The mismatch sample is kept
across `reset` (the diode of a mismatch sample read 0.8165 V before and after, against
0.7916 V nominal). The bench carries a thermometer (1 mA into 1 kOhm with tc1 = 0.01) and
fails unless it reads each point's temperature within 0.01 C, and VDDA and VINN their values.

Known-answer decks in the run folder of the hold_drift work; the bench's own check runs in
every hold_drift run.
