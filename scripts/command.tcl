# ------------------------------------------------------------------------
# command.tcl   decks and runs of the command benches
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] bench_post.tcl]

proc require_environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
}

# A deck of the corner's header and netlist, the given includes and the
# control lines, written into the run folder.
proc write_deck {name includes control} {
    set lines [list "* shipeak command bench, $name deck" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)"]
    foreach include $includes {
        lappend lines ".include $include"
    }
    lappend lines {*}$control ".end"
    set path [file join $::run_dir $name.sp]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# ngspice runs from the project's root, where the decks' includes lie.
proc simulate {name path} {
    set log [file join $::run_dir $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "ngspice failed on $name: see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^Error.*$} $text line]} {
        error "$name: $line"
    }
    return $text
}

# The logic view and its gates with the project's root written in, since no
# sign-off deck substitution reaches a command bench's own decks.
proc cosim_view {root} {
    set logic [file join $::run_dir sequencer_logic.spice]
    set names [list {$ROOT} $root build/port_cells.spice $root/build/port_cells.spice \
        bench/sequencer_logic.spice $logic]
    foreach name {sequencer_logic sequencer_cosim} {
        set handle [open [file join $root bench $name.spice] r]
        set text [read $handle]
        close $handle
        set path [file join $::run_dir $name.spice]
        set handle [open $path w]
        puts -nonewline $handle [string map $names $text]
        close $handle
    }
    return $path
}

# A value that a run printed as "name = number".
proc printed_value {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "the run printed no $name"
    }
    return $value
}
