# logic_bench: a RESET high before the first evaluation is not an edge

**Failure.** The first bench run reported TRIM = 0 where TRIM_INIT was loaded, in every
case, at the first falling edges of reset.

**Cause.** The bench set RESET = 1 before its first `eval()`. Verilator sees no rising edge
on an input that is already 1 when the model first evaluates, so kt_cal's asynchronous reset
flops stayed at 0 until the next rising clock edge, while the bench's reference model had
reset at once.

**Fix.** Bench only: the first `eval()` runs with RESET = 0, then RESET rises and the model
is evaluated again, a real edge. kt_cal itself was right.
