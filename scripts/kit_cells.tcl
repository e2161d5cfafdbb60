#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# kit_cells.tcl   copies kit standard cells into one SPICE file
# ------------------------------------------------------------------------
# Usage: tclsh scripts/kit_cells.tcl OUT.spice CELL ...

source [file join [file dirname [file normalize [info script]]] kit.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: kit_cells.tcl OUT.spice CELL ..."
    exit 1
}
set cells [lassign $argv spice_file]

if {[catch {kit::read_cells [kit::cell_file] ports text} message]} {
    puts stderr "kit_cells: $message"
    exit 1
}

set out [list "* kit cells written by scripts/kit_cells.tcl from the PDK's SPICE view" ""]
foreach cell $cells {
    set name sky130_fd_sc_hd__$cell
    if {![info exists text($name)]} {
        puts stderr "kit_cells: no cell $name in the kit"
        exit 1
    }
    lappend out {*}$text($name)
}

set handle [open $spice_file w]
puts $handle [join $out "\n"]
close $handle
