#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# flow_figures.tcl   sign-off figures from the flow's reports
# ------------------------------------------------------------------------
# Usage: tclsh scripts/flow_figures.tcl ROUTE_LOG FINAL_LOG CORNER REPORT ...
# Each REPORT is the report_checks output of one corner, max paths and
# min paths of every group, from scripts/flow_timing.tcl.

namespace eval flow_figures {}

# ---------------------------------------------------------------- files
proc flow_figures::read_text {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

proc flow_figures::number {value path line} {
    if {![string is double -strict $value]} {
        error "$path: '$value' is not a number in '[string trim $line]'"
    }
    return $value
}

# ---------------------------------------------------------------- detailed route
# The router prints a count after every iteration, so the last one before
# its closing line is the final route's.
proc flow_figures::route_violations {path} {
    set count ""
    set complete 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {Number of violations = (\S+)} $line -> value]} {
            set count [number [string trimright $value .] $path $line]
            set complete 0
        } elseif {[string match {*Complete detail routing*} $line]} {
            set complete 1
        }
    }
    if {$count eq ""} {
        error "$path: no violation count"
    }
    if {!$complete} {
        error "$path: detailed routing did not complete"
    }
    return $count
}

# ---------------------------------------------------------------- area
# report_design_area counts every placed cell but the fillers, so the
# figure is the sequencer's standard-cell area with its tap cells.
proc flow_figures::design_area {path} {
    set area ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^Design area (\S+) u} $line -> value]} {
            set area [number $value $path $line]
        }
    }
    if {$area eq ""} {
        error "$path: no design area"
    }
    return $area
}

# ---------------------------------------------------------------- slack
# Returns {setup SLACK hold SLACK}, the worst max and min path of the
# report. Recovery and removal are max and min paths of their own group.
proc flow_figures::slacks {path} {
    set worst [dict create max "" min ""]
    set type ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^Path Type: (\S+)} $line -> kind]} {
            if {$type ne ""} {
                error "$path: a $type path has no slack"
            }
            if {$kind ni {max min}} {
                error "$path: unknown path type '$kind'"
            }
            set type $kind
        } elseif {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)} $line -> value]} {
            if {$type eq ""} {
                error "$path: a slack outside a path"
            }
            set value [number $value $path $line]
            set least [dict get $worst $type]
            if {$least eq "" || $value < $least} {
                dict set worst $type $value
            }
            set type ""
        }
    }
    if {$type ne ""} {
        error "$path: a $type path has no slack"
    }
    foreach {kind check} {max setup min hold} {
        if {[dict get $worst $kind] eq ""} {
            error "$path: no $check paths"
        }
    }
    return [dict create setup [dict get $worst max] hold [dict get $worst min]]
}

# ---------------------------------------------------------------- figures
# Returns the figures in order as a list of names and values. reports
# holds a corner name and its report for each corner.
proc flow_figures::figures {route_log final_log reports} {
    if {[llength $reports] == 0 || [llength $reports] % 2} {
        error "reports must be pairs of a corner and its report"
    }
    set result [list route_violations [route_violations $route_log]]
    foreach {corner report} $reports {
        set slack [slacks $report]
        lappend result setup_slack_${corner}_ns [dict get $slack setup]
        lappend result hold_slack_${corner}_ns  [dict get $slack hold]
    }
    lappend result area_um2 [design_area $final_log]
    return $result
}

# ---------------------------------------------------------------- main
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 4} {
        puts stderr "usage: tclsh flow_figures.tcl ROUTE_LOG FINAL_LOG CORNER REPORT ..."
        exit 2
    }
    if {[catch {flow_figures::figures [lindex $::argv 0] [lindex $::argv 1] [lrange $::argv 2 end]} result]} {
        puts stderr "flow_figures: $result"
        exit 1
    }
    foreach {name value} $result {
        puts "$name = $value"
    }
}
