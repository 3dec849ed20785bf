# Bench: the calibrate bench's code search railed while RESET was high

Seen: the first calibrate run at tt found "best code" 62 with both trip points at the search's
lower limit, then calibrated from code 54.
Cause: kt_cal holds BLANK high while RESET is high (fail-safe), so TRIP = DEC OR BLANK read one
for every input during the bench's search for the best code.
Fix: while RESET is high the bench judges DEC, the retimed decision before the OR gate; the
residual after calibration is still the trip point on TRIP (benches/calibrate.py).
