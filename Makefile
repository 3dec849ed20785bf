SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := kt_inswitch kt_clkbuf kt_vmid kt_fia kt_latch kt_trim_array kt_srlatch kt_retime_ff kt_or2
NETDIR     := build/netlist
XHOME      := $(CURDIR)/build/xhome
NETLISTS   := $(CELLS:%=$(NETDIR)/%.spice)
CONFIG     := signoff/keatrip.toml
BENCH      ?= trim_range
CORNER     ?= tt

.PHONY: all netlists sim demo signoff test clean
all: netlists cosim

netlists: $(NETLISTS)

# One xschem run per cell; a private HOME with .xschem and an in-memory undo keep parallel
# runs from failing (kit and tool notes).
$(NETDIR)/%.spice: xschem/%.sch
	@mkdir -p $(NETDIR) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETDIR) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

include mk/logic.mk
include mk/layout.mk

sim: netlists cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# One calibration and trip at tt: the calibrate bench on the nominal circuit (no mismatch).
demo: netlists cosim layout
	@signoff sim $(CONFIG) calibrate --corner tt --samples 0 | tee build/demo.log
	@f=$$(ls -d build/signoff/keatrip.sim.calibrate/spec/calibrate/tt*/ | head -1); \
	  grep -E '^(start_code|best_code|final_code|done_cycles|residual_mv|window_share|noise_mv) =' \
	  $$f/command.log

signoff: netlists cosim layout
	signoff run $(CONFIG)

TESTS := tests/test_inj_top.py tests/test_proof.py tests/test_exit_count.py tests/test_corner_header.py

# The project's own tests (one thread) and the drawn core's checks (one or two) run beside the
# models sign-off; each prints its log at the end, and any failure fails the target.
test: netlists cosim layout
	@{ set -e; for t in $(TESTS); do echo "== $$t"; python3 $$t; done; } > build/tests.log 2>&1 & tests=$$!; \
	  signoff run signoff/keatrip_core.toml > build/keatrip_core.signoff.log 2>&1 & core=$$!; \
	  signoff run $(CONFIG); main=$$?; wait $$tests; testst=$$?; wait $$core; corest=$$?; \
	  cat build/tests.log build/keatrip_core.signoff.log; \
	  echo "tests exit $$testst, keatrip_core exit $$corest, keatrip exit $$main"; \
	  test $$main -eq 0 -a $$corest -eq 0 -a $$testst -eq 0

clean:
	rm -rf build
