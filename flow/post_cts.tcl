# ------------------------------------------------------------------------
# post_cts.tcl   timing repair once the clock tree is built
# ------------------------------------------------------------------------

# The port delays are read again so that they count from the built tree.
# The parasitics are estimated again, because the SDC's port loads are not
# seen by the nets estimated before them.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper

set failed [catch {detailed_placement} message]
if {$failed} {
    error "detailed placement after the repair failed: $message"
}
check_placement -verbose
