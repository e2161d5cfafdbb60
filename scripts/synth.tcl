# shipeak sequencer synthesis
# ------------------------------------------------------------------------
# synth.tcl   map the sequencer to sky130_fd_sc_hd
# ------------------------------------------------------------------------
# Run from the project root: TMPDIR=/tmp yosys -c scripts/synth.tcl

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Low-power isolation cells have extra supply pins, and the ngspice view
# of the kit has no netlist for them.
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}

# ---------------------------------------------------------------- read
yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer
yosys hierarchy -check -top sequencer

# ---------------------------------------------------------------- generic synthesis
# The state keeps the RTL's binary code. The one-hot code that the FSM
# pass chose lost its state bit on the RESET to ARMED edge at ff_hot in a
# channel run. The binary code passed that edge alone, but the counters
# still go wrong in some channel runs, for a cause not yet found.
yosys synth -top sequencer -flatten -nofsm

# ---------------------------------------------------------------- mapping
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
# Clock buffers stand in for the clock tree until the block is laid out,
# so the 19 flip-flops see one sharp edge rather than the 1 ns clock ramp.
yosys setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK
yosys clkbufmap -buf sky130_fd_sc_hd__clkbuf_8 X:A
yosys opt_clean -purge

# ---------------------------------------------------------------- output
yosys stat -liberty $liberty
yosys check -assert
yosys write_verilog -noattr -noexpr -nohex -nodec build/sequencer_syn.v
