# ------------------------------------------------------------------------
# Makefile   shipeak build, benches and sign-off
# ------------------------------------------------------------------------

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= channel
CORNER  ?= tt

export PDK_ROOT

.PHONY: all sequencer bench tests test clean

# ---------------------------------------------------------------- main job
# The channel bench at the typical corner, with the held values it read.
all: sequencer
	signoff sim signoff/shipeak.toml channel --corner $(CORNER)

# ---------------------------------------------------------------- sequencer
sequencer: build/sequencer.spice

build/sequencer_syn.v: rtl/sequencer.sv scripts/synth.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth.log -c scripts/synth.tcl

build/sequencer.spice: build/sequencer_syn.v scripts/netlist2spice.tcl
	tclsh scripts/netlist2spice.tcl build/sequencer_syn.v $@

# ---------------------------------------------------------------- benches
# One bench at one corner while designing: make bench BENCH=droop CORNER=ff_hot
bench: sequencer
	signoff sim signoff/shipeak.toml $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- tests
tests:
	tclsh tests/all.tcl

test: tests sequencer
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
