# ------------------------------------------------------------------------
# Makefile   shipeak build, benches and sign-off
# ------------------------------------------------------------------------

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= channel
CORNER  ?= tt

export PDK_ROOT

.PHONY: all sequencer layout bench tests test clean

# ---------------------------------------------------------------- main job
# The channel bench at the typical corner, with the held values it read.
all: sequencer layout
	signoff sim signoff/shipeak.toml channel --corner $(CORNER)

# ---------------------------------------------------------------- sequencer
sequencer: build/sequencer.spice build/sequencer_cosim.vvp build/port_cells.spice

build/sequencer_syn.v: rtl/sequencer.sv scripts/synth.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth.log -c scripts/synth.tcl

build/sequencer.spice: build/sequencer_syn.v scripts/netlist2spice.tcl scripts/kit.tcl
	tclsh scripts/netlist2spice.tcl build/sequencer_syn.v $@

# The same gates in Icarus, with the kit's functional cell models, for the
# benches that co-simulate the logic through d_cosim. A flip-flop delay of
# 0.4 ns is near the kit cells' clock-to-output at the typical corner.
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

build/sequencer_cosim.vvp: build/sequencer_syn.v bench/sequencer_cosim.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.4 -s sequencer_cosim -o $@ \
	    $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v $^

# Kit cells that drive and receive the logic's ports in the benches.
PORT_CELLS := clkbuf_1 clkbuf_2 clkbuf_4 clkbuf_8 buf_1 buf_2 buf_4 inv_1 inv_2 inv_4

build/port_cells.spice: scripts/kit_cells.tcl scripts/kit.tcl
	mkdir -p build
	tclsh scripts/kit_cells.tcl $@ $(PORT_CELLS)

# ---------------------------------------------------------------- layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/peakdet.gds build/layout/peakdet.antenna build/port_cells.spice

build/layout/peakdet.gds: layout/peakdet.tcl
	mkdir -p build/layout
	PEAKDET_GDS=$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/peakdet.tcl > build/layout/peakdet.log 2>&1
	@grep '^peakdet bounding box' build/layout/peakdet.log

# signoff runs no antenna rules, so Magic's own check on the extracted cell
# stands in, and any violation fails the build.
build/layout/peakdet.antenna: build/layout/peakdet.gds scripts/antenna.tcl
	cd build/layout && CELL=peakdet magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	    ../../scripts/antenna.tcl > peakdet.antenna.log 2>&1
	@grep '^antenna violations' build/layout/peakdet.antenna.log
	@grep -q '^antenna violations 0$$' build/layout/peakdet.antenna.log
	touch $@

# ---------------------------------------------------------------- benches
# One bench at one corner while designing: make bench BENCH=droop CORNER=ff_hot
bench: sequencer layout
	signoff sim signoff/shipeak.toml $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- crossings
# Each block's shortest bench and the channel bench once at the crossings
# of the ranges, outside CI, CROSSINGS_JOBS runs side by side, each in a
# folder of its own. A failed run is logged and tabled like the others.
CROSSINGS      := crossings/crossings.toml
CROSSINGS_JOBS ?= 6

.PHONY: crossings
crossings: sequencer layout
	mkdir -p build/crossings
	set -o pipefail; \
	tclsh scripts/crossings.tcl runs $(CROSSINGS) | \
	xargs -P $(CROSSINGS_JOBS) -n 2 sh -c \
	    'log=build/crossings/$$0.$$1.log; \
	     signoff sim $(CROSSINGS) $$0 --corner $$1 --out build/crossings/run.$$0.$$1 \
	         < /dev/null > $$log 2>&1; \
	     echo "exit = $$?" >> $$log; head -n 1 $$log'
	tclsh scripts/crossings.tcl table $(CROSSINGS) build/crossings doc/crossings.rst \
	    signoff/shipeak.limits.toml signoff/shipeak.toml \
	    signoff/peakdet.limits.toml signoff/peakdet.toml

# ---------------------------------------------------------------- slow power-up
# The power-up bench with a 100 us supply ramp, outside CI, at every corner
# side by side. Each prints its figures on the last lines of its log.
POWERUP_CORNERS := tt ss_cold ff_hot

.PHONY: powerup-slow
powerup-slow: sequencer layout
	mkdir -p build/powerup_slow
	for corner in $(POWERUP_CORNERS); do \
	    POWERUP_RAMP=100e-6 signoff sim signoff/shipeak.toml powerup --corner $$corner \
	        --out build/powerup_slow/$$corner < /dev/null > build/powerup_slow/$$corner.log 2>&1 & \
	done; wait
	head -n 1 build/powerup_slow/*.log

# ---------------------------------------------------------------- tests
tests:
	tclsh tests/all.tcl
	python3 -m unittest discover -s tests -p 'test_*.py'

test: tests sequencer layout
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
