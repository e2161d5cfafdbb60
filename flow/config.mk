# ------------------------------------------------------------------------
# config.mk   sequencer design for the stock sky130hd flow
# ------------------------------------------------------------------------

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE after clock tree synthesis, so the hook reads
# the constraints again under a name of its own.
export SEQUENCER_SDC      = $(SDC_FILE)

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- synthesis
# The flow takes the period from the SDC in nanoseconds, which ABC would
# read as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ---------------------------------------------------------------- floorplan
# The core holds two pitches of the power grid's met4 and met5 stripes
# (27 um), and the cells fill a little under half of it.
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5 5 65 65
export PLACE_DENSITY = 0.50

# ---------------------------------------------------------------- timing repair
# Port delays count from the mean clock arrival, which exists only once
# the tree is built, so the repair after the tree runs in the hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.2
export SETUP_SLACK_MARGIN     = 0.1
