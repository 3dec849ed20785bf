# kt_cal_cosim: vlnggen cannot build a port wider than 64 bits

**Failure.** `ngspice vlnggen -- --timing kt_cal_cosim.v kt_cal.sv` stopped in the C++
compile: `outputs.h: VL_DATA(W,dout,73,0,3)`, "macro VL_DATA passed 5 arguments, but
takes just 4".

**Cause.** The wrapper's one output vector, dout[73:0], is wider than 64 bits, so Verilator
declares it as `VL_OUTW(&dout,73,0,3)` (a `VlWide<3>` array). vlnggen's header parse turns
that into a 5-argument `VL_DATA`, and the installed `verilator_shim.cpp` (ngspice 45) reads
and writes port bits with `topp->name & (1 << i)`, an int shift that cannot address an
array, nor any bit above 31 of a 33..64-bit port.

**Fix.** `make -f mk/logic.mk cosim` copies the installed shim into `build/cosim/src/` with
three edits made by sed: `VL_DATA` takes a variadic tail, and bit reads and writes go
through `kt_bit`/`kt_set` (a template for integer ports and one for `VlWide<N>`). vlnggen
looks in `./src` first (its sourcepath starts with "."), so it compiles the copy; the rule
checks that the edits took and stops otherwise. The interface (one 11-bit input vector, one
74-bit output vector) is unchanged. Shown by `build/run_logic/cosim/cosim_bits.sp`:
TRIM_INIT = -64 reads back as TRIM = -63 with all 31 ENN_F bits (dout[73:43]) high.
