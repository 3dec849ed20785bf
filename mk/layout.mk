PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-netlist layout-png

layout: build/layout/kt_core.gds build/netlist/kt_core_lvs.spice

build/layout/kt_core.gds: layout/kt_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kt_core.tcl > build/layout/kt_core.log 2>&1
	@test -s $@ || { tail -20 build/layout/kt_core.log; echo "magic wrote no $@"; exit 1; }

# kt_core as the schematics give it, for LVS: the core's SPICE level and its three children.
layout-netlist: build/netlist/kt_core_lvs.spice
build/netlist/kt_core_lvs.spice: spice/kt_core.spice build/netlist/kt_fia.spice build/netlist/kt_latch.spice build/netlist/kt_trim_array.spice
	@mkdir -p build/netlist
	cat build/netlist/kt_fia.spice build/netlist/kt_latch.spice build/netlist/kt_trim_array.spice spice/kt_core.spice > $@

layout-png: docs/layout.png
docs/layout.png: build/layout/kt_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py build/layout/kt_core.gds $@
