# ------------------------------------------------------------------------
# flow_timing.tcl   routed sequencer timed at one corner
# ------------------------------------------------------------------------
# Usage: FLOW_RESULTS=DIR FLOW_LIBERTY=LIB FLOW_SDC=SDC FLOW_REPORT=RPT
#        openroad -no_init -exit scripts/flow_timing.tcl

set results $::env(FLOW_RESULTS)
set report  $::env(FLOW_REPORT)

foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        error "flow_timing: [file join $results $name] is missing"
    }
}

# ---------------------------------------------------------------- design
read_liberty $::env(FLOW_LIBERTY)
read_db [file join $results 6_final.odb]

# The SDC is read before the parasitics, so that its port loads are in
# place when the nets are reduced.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef [file join $results 6_final.spef]

# ---------------------------------------------------------------- checks
# The worst path of every group, which holds recovery and removal under
# "asynchronous".
set sta_recovery_removal_checks_enabled 1
file delete $report
report_checks -path_delay max -digits 4 >> $report
report_checks -path_delay min -digits 4 >> $report

check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
