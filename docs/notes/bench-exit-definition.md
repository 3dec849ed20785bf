# bench: the first exit_transient counted the OR gate's delay as a false trip

## Failure

The first exit_transient run at tt counted all seven exits as false trips. In each, TRIP
stayed high for 70-90 ps after BLANK fell (for example BLANK at 97.823 ns, DEC at 97.848 ns,
TRIP at 97.919 ns).

## Cause

The bench counted TRIP above half of VDDA at any time after BLANK's fall. BLANK falls at the
falling edge that retimes the first decision on the real inputs, so DEC changes at the same
edge, and TRIP = DEC OR BLANK falls one gate delay later. That is the retiming's own latency,
not a decision on the shorted inputs.

## Fix

An exit now counts when BLANK has not fallen within five cycles of CAL_EN's fall, or when,
between BLANK's fall and CAL_EN's next rise, TRIP rises through half of VDDA (a pulse) or
stands above it at a rising CLK edge, where TRIP is read. A decision on the shorted inputs
held for one more cycle is caught by the second test, a glitch by the first
(tests/test_exit_count.py holds both, the OR delay, and BLANK stuck high). With it the tt run
read 0 failures; BLANK and DEC fell within 25 ps of each other at every exit.

Run: exit_transient at tt, nominal (circuit of commit ab8f667, benches of the commit that adds
them).
