# ------------------------------------------------------------------------
# sequencer.sdc   timing constraints of the sequencer
# ------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set period 10.0

# ---------------------------------------------------------------- clocks
create_clock -name clk -period $period [get_ports clk]

# The discriminator's output clocks the window flip-flop alone. It gets a
# clock of its own so that the crossings to and from clk can be bounded
# below. Its period is nominal, because every path it launches or
# captures is one of those crossings.
create_clock -name trig -period $period [get_ports trig]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ---------------------------------------------------------------- port drive and load
set inputs  [get_ports {rst_n hold_code[*]}]
set outputs [get_ports {charge arm clear valid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $inputs [get_ports trig]]
set_load 0.02 $outputs

# ---------------------------------------------------------------- port budgets
# Delays count from the mean clock arrival at the registers once the
# tree is built. hold_code is a static setting that changes only in
# RESET, but it is given the full budget rather than an exception.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ---------------------------------------------------------------- asynchronous reset
# rst_n is asserted asynchronously, and its release may fall anywhere in
# the clock cycle. The reset synchroniser resolves it, so the removal
# check at the synchroniser is cut. Its recovery check stays as a bound
# on the pin's path. The synchroniser's own output is timed in full.
set_false_path -hold -from [get_ports rst_n]

# ---------------------------------------------------------------- trigger crossings
# window_q is set by trig and read by the two-stage synchroniser on clk,
# so setup and hold from trig into clk have no meaning. The path is held
# to one clock period, without clock latency, so that a trigger reaches
# the synchroniser's first stage within a cycle and the crossing's
# latency stays bounded. The same bound covers arm, which window_q drops
# without waiting for clk.
set_max_delay $period -ignore_clock_latency -from [get_clocks trig] -to [get_clocks clk]
set_false_path -hold -from [get_clocks trig] -to [get_clocks clk]

# window_clear_q clears window_q asynchronously, and a trigger may come at
# any time against its release. A trigger at the moment of release
# leaves window_q either set or clear, and the synchroniser absorbs its
# settling, so the removal check is cut and the recovery check is only a
# bound of one clock period on the clear's path.
set_max_delay $period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks trig]
set_false_path -hold -from [get_clocks clk] -to [get_clocks trig]
