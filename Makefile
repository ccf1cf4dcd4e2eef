# Charge-counting channel

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl typ corners mismatch test unit core clean

all: rtl

# Frame controller for the co-simulation
rtl: build/rtl/chargecount_ctrl.vvp

build/rtl/chargecount_ctrl.vvp: rtl/chargecount_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Whole channel at typical: power-up, calibration, then 200 us frames
typ: rtl
	$(SIGNOFF) sim signoff/chargecount.toml frames --corner tt

# Crossings of the ranges and mismatch samples, outside CI
corners: rtl
	tclsh scripts/sweep.tcl corners

mismatch: rtl
	tclsh scripts/sweep.tcl mismatch

# Unit tests of the measurements, the packet source and the logic
unit: rtl
	tclsh tests/all.tcl

# Core layout: Magic builds the GDS, KLayout draws its picture
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

core:
	mkdir -p build/layout
	rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	test -s build/layout/core.gds
	klayout -zz -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -r layout/render.py

# What CI runs
test: unit core
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
