# ------------------------------------------------------------------------
# flow.test   tests of the flow's figures
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts flow_figures.tcl]
source $script
set cases [file join $here cases]

proc case {name} {
    file join $::cases $name
}

# ---------------------------------------------------------------- detailed route
test route-last {the count after the last iteration is taken} -body {
    flow_figures::route_violations [case flow_route.log]
} -result 0

test route-unfinished {a log without the closing line fails} -body {
    flow_figures::route_violations [case flow_route_unfinished.log]
} -returnCodes error -match glob -result {*did not complete*}

test route-garbled {a count that is no number fails} -body {
    flow_figures::route_violations [case flow_route_garbled.log]
} -returnCodes error -match glob -result {*'O' is not a number*}

test route-no-count {a log without a count fails} -body {
    flow_figures::route_violations [case flow_final.log]
} -returnCodes error -match glob -result {*no violation count*}

# ---------------------------------------------------------------- area
test area-known {the final design area} -body {
    flow_figures::design_area [case flow_final.log]
} -result 1588

test area-garbled {an area that is no number fails} -body {
    flow_figures::design_area [case flow_final_garbled.log]
} -returnCodes error -match glob -result {*is not a number*}

# ---------------------------------------------------------------- slack
test slack-known {worst max path last, worst min path first} -body {
    flow_figures::slacks [case flow_slow.rpt]
} -result {setup 3.0922 hold 0.2205}

test slack-other-order {worst max path first, a violated min path last} -body {
    flow_figures::slacks [case flow_fast.rpt]
} -result {setup 6.2976 hold -0.0120}

test slack-missing {a missing report fails} -body {
    flow_figures::slacks [case flow_no_such_corner.rpt]
} -returnCodes error -match glob -result {*missing*}

test slack-empty {an empty report fails} -body {
    flow_figures::slacks [case flow_empty.rpt]
} -returnCodes error -match glob -result {*empty*}

test slack-garbled {a slack that is no number fails} -body {
    flow_figures::slacks [case flow_garbled.rpt]
} -returnCodes error -match glob -result {*'3.09z2' is not a number*}

test slack-truncated {a path cut before its slack fails} -body {
    flow_figures::slacks [case flow_truncated.rpt]
} -returnCodes error -match glob -result {*a max path has no slack*}

test slack-no-hold {a report of max paths alone fails} -body {
    set path [makeFile {} flow_max_only.rpt]
    set channel [open [case flow_slow.rpt] r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [string first "Path Type: min" $text]-1]
    close $channel
    flow_figures::slacks $path
} -cleanup {
    removeFile flow_max_only.rpt
} -returnCodes error -match glob -result {*no hold paths*}

# ---------------------------------------------------------------- figures
set expected {
    route_violations 0
    setup_slack_slow_ns 3.0922 hold_slack_slow_ns 0.2205
    setup_slack_fast_ns 6.2976 hold_slack_fast_ns -0.0120
    area_um2 1588
}

test figures-order {figures named by corner, area last} -body {
    flow_figures::figures [case flow_route.log] [case flow_final.log] \
        [list slow [case flow_slow.rpt] fast [case flow_fast.rpt]]
} -result [list {*}$expected]

test figures-reversed {corners given the other way round keep their own slacks} -body {
    set figures [flow_figures::figures [case flow_route.log] [case flow_final.log] \
        [list fast [case flow_fast.rpt] slow [case flow_slow.rpt]]]
    list [dict get $figures setup_slack_slow_ns] [dict get $figures hold_slack_fast_ns] \
         [lindex $figures 2]
} -result {3.0922 -0.0120 setup_slack_fast_ns}

test figures-odd {a corner without its report fails} -body {
    flow_figures::figures [case flow_route.log] [case flow_final.log] [list slow]
} -returnCodes error -match glob -result {*pairs*}

# ---------------------------------------------------------------- command
test command-prints {the script prints one figure a line} -body {
    exec tclsh $script [case flow_route.log] [case flow_final.log] \
        slow [case flow_slow.rpt] fast [case flow_fast.rpt]
} -result "route_violations = 0
setup_slack_slow_ns = 3.0922
hold_slack_slow_ns = 0.2205
setup_slack_fast_ns = 6.2976
hold_slack_fast_ns = -0.0120
area_um2 = 1588"

test command-fails {a bad report prints nothing and exits non-zero} -body {
    set failed [catch {
        exec tclsh $script [case flow_route.log] [case flow_final.log] \
            slow [case flow_slow.rpt] fast [case flow_empty.rpt]
    } message options]
    list $failed [lindex [dict get $options -errorcode] 0] \
         [string match {*flow_empty.rpt is empty*} $message] \
         [string match {*route_violations*} $message]
} -result {1 CHILDSTATUS 1 0}

cleanupTests
