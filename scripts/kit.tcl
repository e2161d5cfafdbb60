# ------------------------------------------------------------------------
# kit.tcl   subcircuits of the kit's standard cells
# ------------------------------------------------------------------------

package require Tcl 8.6

namespace eval kit {}

proc kit::cell_file {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

# Fills the caller's arrays ports(CELL) with the port order and text(CELL)
# with the subcircuit's lines, continuation lines of the header joined.
proc kit::read_cells {path ports_name text_name} {
    upvar 1 $ports_name ports $text_name text
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set cell ""
    set in_header 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name names]} {
            set cell $name
            set ports($cell) $names
            set text($cell) [list $line]
            set in_header 1
            continue
        }
        if {$cell eq ""} {
            continue
        }
        lappend text($cell) $line
        if {$in_header && [regexp {^\+\s*(.*)$} $line -> more]} {
            append ports($cell) " $more"
        } else {
            set in_header 0
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        }
    }
    if {[array size ports] == 0} {
        error "no subcircuits in $path"
    }
}
