# Keep the including Makefile's default goal (restored at the end of this file).
_logic_prev_goal := $(.DEFAULT_GOAL)

LOGIC_BUILD ?= build/logic
COSIM_BUILD ?= build/cosim
LOGIC_RTL   := rtl/kt_cal.sv
LOGIC_TB    := tb/logic_bench.cpp
LOGIC_FS    := 63 61
VERILATOR   ?= verilator
NGSPICE     ?= ngspice
NGSPICE_SCRIPTS ?= $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts

.PHONY: logic_bench cosim logic_bins

# One bench binary per F: the full bench at F = 63 (the product) and at F = 61 (K = 123),
# where -K-1 = -124 and K+1 = 124 are real 8-bit inputs that must clamp. Two jobs at most and
# no -march flags (kit and tool notes).
$(LOGIC_BUILD)/f%/logic_bench: $(LOGIC_RTL) $(LOGIC_TB) mk/logic.mk
	@rm -rf $(LOGIC_BUILD)/f$*
	@mkdir -p $(LOGIC_BUILD)/f$*
	$(VERILATOR) --cc --exe --build -j 2 -Wall -Wno-fatal --Mdir $(LOGIC_BUILD)/f$* --prefix Vkt_cal \
	  --top-module kt_cal -GF=$* -CFLAGS "-O1 -DKT_F=$*" -o logic_bench \
	  $(abspath $(LOGIC_RTL)) $(abspath $(LOGIC_TB)) > $(LOGIC_BUILD)/f$*/build.log 2>&1 \
	  || { tail -30 $(LOGIC_BUILD)/f$*/build.log; exit 1; }

logic_bins: $(foreach f,$(LOGIC_FS),$(LOGIC_BUILD)/f$(f)/logic_bench)

# logic_bench: one line per failed check of each build, then their failures summed into the
# one last line, "failures = N"; exits 0 whenever the benches ran to their end.
logic_bench: logic_bins
	@total=0; \
	for f in $(LOGIC_FS); do \
	  out=$$($(LOGIC_BUILD)/f$$f/logic_bench) || { echo "logic_bench: the F=$$f bench did not run to its end"; exit 1; }; \
	  n=$$(printf '%s\n' "$$out" | sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' | tail -1); \
	  [ -n "$$n" ] || { echo "logic_bench: the F=$$f bench printed no failure count"; exit 1; }; \
	  printf '%s\n' "$$out" | grep -v '^failures = '; \
	  total=$$((total + n)); \
	done; \
	echo "failures = $$total"

# cosim: build/cosim/kt_cal_cosim.so for d_cosim. ngspice's vlnggen script compiles the
# wrapper with its verilator_shim.cpp, which reads and writes port bits with int shifts
# (1 << i) and cannot take a port wider than 64 bits (Verilator's VlWide; its header parse
# gives a 5-argument VL_DATA). The wrapper's dout[138:0] needs both, so a copy of the
# installed shim is made in the build folder with a width-generic bit access; vlnggen finds
# it first through ./src (its sourcepath starts with "."). See
# docs/notes/logic-cosim-wide-vector.md.
COSIM_SO := $(COSIM_BUILD)/kt_cal_cosim.so
cosim: $(COSIM_SO)

$(COSIM_SO): rtl/kt_cal_cosim.sv $(LOGIC_RTL) mk/logic.mk
	@rm -rf $(COSIM_BUILD)/src $(COSIM_BUILD)/kt_cal_cosim_obj_dir $(COSIM_BUILD)/kt_cal_cosim.v $(COSIM_SO)
	@mkdir -p $(COSIM_BUILD)/src
	cp -r $(NGSPICE_SCRIPTS)/src/ngspice $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(COSIM_BUILD)/src/
	printf '%s\n' '/* Bit access for any Verilator port width (kt_cal build, mk/logic.mk). */' \
	  '#include <cstddef>' \
	  'template <typename T> static inline bool kt_bit(const T &v, int i) { return (((unsigned long long)v) >> i) & 1ull; }' \
	  'template <std::size_t N> static inline bool kt_bit(const VlWide<N> &v, int i) { return (v[i >> 5] >> (i & 31)) & 1u; }' \
	  'template <typename T> static inline void kt_set(T &v, int i, bool b) { if (b) v = (T)(v | ((T)1 << i)); else v = (T)(v & ~((T)1 << i)); }' \
	  > $(COSIM_BUILD)/src/kt_bit.h
	sed -e 's/#define VL_DATA(size, name, msb, lsb)/#define VL_DATA(size, name, msb, lsb, ...)/' \
	    -e 's/#include "Vlng.h"/#include "Vlng.h"\n#include "kt_bit.h"/' \
	    -e 's/if (topp->name & (1 << i))/if (kt_bit(topp->name, i))/' \
	    -e 's/topp->name |= (1 << (msb - index));/kt_set(topp->name, msb - index, 1);/' \
	    -e 's/topp->name &= ~(1 << (msb - index));/kt_set(topp->name, msb - index, 0);/' \
	    $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp > $(COSIM_BUILD)/src/verilator_shim.cpp
	@test $$(grep -c 'kt_bit(topp->name, i)' $(COSIM_BUILD)/src/verilator_shim.cpp) -eq 2 \
	  && test $$(grep -c 'lsb, \.\.\.)' $(COSIM_BUILD)/src/verilator_shim.cpp) -ge 4 \
	  || { echo "cosim: the installed verilator_shim.cpp is not the one this fix was written for"; exit 1; }
	cp rtl/kt_cal_cosim.sv $(COSIM_BUILD)/kt_cal_cosim.v
	cd $(COSIM_BUILD) && $(NGSPICE) -b vlnggen -- -Wno-fatal --top-module kt_cal_cosim \
	  kt_cal_cosim.v $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1; \
	  test -s kt_cal_cosim.so || { tail -30 vlnggen.log; exit 1; }
	@echo "cosim: $(COSIM_SO)"

.DEFAULT_GOAL := $(_logic_prev_goal)
