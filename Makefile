# Charge-counting channel

SIGNOFF ?= signoff
LAYOUT := build/layout/core.gds
CONFIGS := $(filter-out %.limits.toml signoff/core.toml signoff/channel.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl typ corners mismatch test unit layout core coupling curve arrival logic datasheet plots packets clean

all: rtl

# Frame controller for the co-simulation
rtl: build/rtl/chargecount_ctrl.vvp

build/rtl/chargecount_ctrl.vvp: rtl/chargecount_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Whole channel at typical: three records side by side, each with power-up,
# calibration and one 200 us frame at 0.5, 2 or 5 nA
typ: rtl $(LAYOUT)
	$(SIGNOFF) sim signoff/chargecount.toml frames --corner tt

# Crossings of the ranges and mismatch samples, outside CI
corners: rtl $(LAYOUT)
	tclsh scripts/sweep.tcl corners

mismatch: rtl $(LAYOUT)
	tclsh scripts/sweep.tcl mismatch

# Model curve at typical: block benches, model against the transistors,
# then 10 pA to 5 nA in 3 ms frames
MODEL_RUN := build/signoff/chargecount.sim.model/spec/model/tt

curve: rtl $(LAYOUT)
	$(SIGNOFF) sim signoff/chargecount.toml model --corner tt
	cp $(MODEL_RUN)/curve.csv doc/curve.csv
	cp $(MODEL_RUN)/params.txt doc/model_params_tt.txt

# Single charges landing during a dump, at the three corners, for the
# datasheet; no row reads them, so signoff run leaves the bench out
arrival:
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim signoff/chargecount.toml event_arrival --corner $$corner || exit 1; \
	done

# Logic benches around the model, then the controller's flow
logic:
	$(SIGNOFF) sim signoff/chargecount.toml logic
	$(SIGNOFF) sim signoff/chargecount.toml flow

# Datasheet plots from the last signoff run and the model curve
datasheet:
	tclsh scripts/datasheet.tcl

# The same plots drawn into build/, leaving doc/ as committed
plots:
	tclsh scripts/datasheet.tcl build/datasheet/plots

# Packets of the frames records
packets:
	tclsh scripts/packets.tcl tests/cases/frames_packets_0p5na.inc IPK IN 1 "{180e-6 380e-6 0.5e-9}"
	tclsh scripts/packets.tcl tests/cases/frames_packets_2na.inc IPK IN 2 "{180e-6 380e-6 2e-9}"
	tclsh scripts/packets.tcl tests/cases/frames_packets_5na.inc IPK IN 3 "{180e-6 380e-6 5e-9}"

# Unit tests of the measurements, the packet source and the logic
unit: rtl
	tclsh tests/all.tcl

# Core layout: Magic builds the GDS, KLayout draws its picture
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

$(LAYOUT): layout/core.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	test -s $@

# Bias, control inverters, comparator and monostable of the channel, drawn
# as cells of their own; their pictures stay in build
CELLS := build/layout/bias.gds build/layout/controls.gds \
	build/layout/comparator.gds build/layout/monostable.gds

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/cells.tcl circuits/%.spice
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@

# Whole channel: the blocks above placed and wired in one cell
CHANNEL := build/layout/channel.gds

$(CHANNEL): layout/channel.tcl layout/draw.tcl $(LAYOUT) $(CELLS)
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/channel.tcl < /dev/null
	test -s $@

layout:
	rm -f $(LAYOUT) $(CELLS) $(CHANNEL)
	$(MAKE) $(LAYOUT) $(CELLS) $(CHANNEL)
	klayout -zz -rd gds=$(LAYOUT) -rd png=doc/core_layout.png -r layout/render.py
	for gds in $(CELLS); do \
		klayout -zz -rd gds=$$gds -rd png=$${gds%.gds}.png -r layout/render.py || exit 1; \
	done
	klayout -zz -rd gds=$(CHANNEL) -rd png=doc/channel_layout.png -r layout/render.py

# Every cell and the channel drawn, then the sign-off of the core and of the
# channel: DRC, LVS, extraction and extracted benches
core: layout
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/channel.toml

# Coupling of the switching lines to IN, OUT, N and G in the channel's
# extraction, which make core leaves in build/signoff/channel
EXTRACTED := build/signoff/channel/netlists/channel.spice
LINES := {PHI_D phi_d} {PHI_A phi_a} {EVENT event} {AZ azi} {AZ_B azb} \
	{CLR clri} {CLR_B clrb} {SAMPLE samplei} {SAMPLE_B sampleb} \
	{SLOW slowi} {SLOW_B slowb} {DUMP_EN dumpi}
VICTIMS := {IN in signal} {OUT out signal} {N xcore_n held} {G xcore_xdark_g copier}
COUPLING ?= doc/coupling.md

coupling:
	mkdir -p $(dir $(COUPLING))
	tclsh scripts/coupling.tcl $(EXTRACTED) 1.2 "$(LINES)" "$(VICTIMS)" > $(COUPLING).new
	mv $(COUPLING).new $(COUPLING)

# What CI runs; the layouts' sign-off comes with them
test: unit core
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	$(MAKE) plots
	$(MAKE) coupling COUPLING=build/coupling.md
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
