# kt_cal_cosim: vlnggen --timing fails to link a design without delays

**Failure.** With the shim fixed (logic-cosim-wide-vector.md), `ngspice vlnggen -- --timing
...` compiled everything and then failed to link: `cannot find
kt_cal_cosim_obj_dir/verilated_timing.o`.

**Cause.** kt_cal has no delays or timing controls, so Verilator 5.046 generates the model
with VM_TIMING=0 and does not build `verilated_timing.o`; vlnggen adds that object to its
link line whenever `--timing` is on its command line.

**Fix.** The library is built without `--timing`. The shim then evaluates the model after
every input change (method After_input), which is all a zero-delay design needs; the d_cosim
`delay` parameter (100 ps) gives the outputs their delay. Shown by
`build/run_logic/cosim/cosim_smoke.sp`: the search from code -3 ends at code 5 with CAL_DONE
at 1.3378 us: falling edge N267 (1337.55 ns) plus the bridge and cosim delays, the edge the
bench's rules give; an Icarus run of the same stand-in (build/run_logic/icarus_smoke.sv)
ends at N267 too.
