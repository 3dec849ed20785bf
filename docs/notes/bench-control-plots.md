# bench: control vectors did not outlive their analysis

## Failure

The first trim_spread run did an AC analysis for LP's own capacitance and then the transient
in the same deck. `let tstop` was set before the `tran` line, in the AC plot, and the new
transient plot could not see it: every `stop when time = $&tstop` failed ("no such variable",
then "no such node" thousands of times), the run went on towards its 40 us end, and it had to
be stopped by hand. The bench reported the errors and failed, as it must. The same holds for
the hold_drift bench, which starts one transient for each temperature and supply.

## Cause

ngspice keeps a `let` vector in the plot that is current when it is made, and each analysis
makes a new plot. A vector from an earlier analysis is not found by its bare name.

## Fix

benches/lib/keabench.py sets `tstop` after the `tran` line has paused, copies every result into
a control variable (`set rv_NAME = "$&NAME"`) when it is made, and echoes the variables at the
end. Variables are global, so a later analysis reads an earlier one's figures (the held code of
hold_drift, LP's capacitance in trim_spread). A later transient also gives its save list again,
because `delete all` drops it. The run counts the end time of every transient in its cycles.

Seen in trim_spread at tt (circuit of commit ab8f667, benches of the commit that adds them).
