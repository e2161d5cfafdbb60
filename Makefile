# ------------------------------------------------------------------------
# Makefile   shipeak build, benches and sign-off
# ------------------------------------------------------------------------

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= channel
CORNER  ?= tt

SC_HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SC_HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all sequencer bench tests test clean

# ---------------------------------------------------------------- main job
# The channel bench at the typical corner, with the held values it read.
all: sequencer
	signoff sim signoff/shipeak.toml channel --corner $(CORNER)

# ---------------------------------------------------------------- sequencer
sequencer: build/sequencer.spice

build/sequencer_syn.v: rtl/sequencer.sv scripts/synth.ys
	mkdir -p build
	TMPDIR=/tmp SC_HD_LIB=$(SC_HD_LIB) yosys -q -l build/synth.log -s scripts/synth.ys

build/sequencer.spice: build/sequencer_syn.v scripts/netlist2spice.tcl
	tclsh scripts/netlist2spice.tcl build/sequencer_syn.v $(SC_HD_SPICE) $@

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
