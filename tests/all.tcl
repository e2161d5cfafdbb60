#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# all.tcl   runs every project test file
# ------------------------------------------------------------------------

package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $path 2>@1]
    puts $output
    if {![regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> pass fail]} {
        puts "$path: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
