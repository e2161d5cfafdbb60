#!/usr/bin/env tclsh
# shipeak gate netlist conversion
# ------------------------------------------------------------------------
# netlist2spice.tcl   sequencer gate netlist to a SPICE subcircuit
# ------------------------------------------------------------------------
# Usage: tclsh scripts/netlist2spice.tcl build/sequencer_syn.v build/sequencer.spice

proc fail {message} {
    puts stderr "netlist2spice: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: netlist2spice.tcl GATES.v OUT.spice"
}
lassign $argv verilog_file spice_file

source [file join [file dirname [file normalize [info script]]] kit.tcl]
if {[catch {kit::cell_file} kit_file]} {
    fail $kit_file
}
if {![file readable $verilog_file]} {
    fail "cannot read $verilog_file"
}

set top_ports {vdd vss clk rst_n trig
    hold_code_7 hold_code_6 hold_code_5 hold_code_4
    hold_code_3 hold_code_2 hold_code_1 hold_code_0
    charge arm clear valid}

# ---------------------------------------------------------------- kit cells
kit::read_cells $kit_file kit_ports kit_text

# ---------------------------------------------------------------- net names
proc net_name {raw} {
    set name [string trim $raw]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    if {[regexp {^(.*)\[(\d+)\]$} $name -> base bit]} {
        set name "${base}_$bit"
    }
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# union-find over nets joined by assign statements
proc find {net} {
    global alias
    while {[info exists alias($net)] && $alias($net) ne $net} {
        set net $alias($net)
    }
    return $net
}

proc join_nets {a b} {
    global alias top_ports
    set a [find $a]
    set b [find $b]
    if {$a eq $b} {
        return
    }
    if {[lsearch -exact $top_ports $b] >= 0} {
        set alias($a) $b
    } else {
        set alias($b) $a
    }
}

# ---------------------------------------------------------------- gate netlist
set handle [open $verilog_file r]
set text [read $handle]
close $handle

# Statements end with a semicolon, instances span several lines.
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
set statements [split [string map {";" "\x01"} $text] "\x01"]

set instances {}
set constants {}
set buffers {}
set module_seen 0
set end_seen 0

foreach statement $statements {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq ""} {
        continue
    }
    if {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {
        set end_seen 1
        set statement [string trim $rest]
        if {$statement eq ""} {
            continue
        }
    }
    if {[regexp {^module\s+(\S+)\s*\(} $statement -> module]} {
        if {$module ne "sequencer"} {
            fail "unexpected module $module"
        }
        set module_seen 1
    } elseif {[regexp {^(input|output|inout|wire|reg)\s} $statement]} {
        continue
    } elseif {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> lhs rhs]} {
        set lhs [net_name $lhs]
        if {[regexp {^1'b([01])$} [string trim $rhs] -> value]} {
            lappend constants [list $lhs $value]
        } elseif {[regexp {^\\?[A-Za-z_][A-Za-z0-9_$]*\s*(\[\d+\])?\s*$} $rhs]} {
            set rhs [net_name $rhs]
            if {[lsearch -exact $top_ports $lhs] >= 0 && [lsearch -exact $top_ports $rhs] >= 0} {
                lappend buffers [list $rhs $lhs]
            } else {
                join_nets $lhs $rhs
            }
        } else {
            fail "unparsed assign: $statement"
        }
    } elseif {[regexp {^(sky130_fd_sc_hd__\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance body]} {
        if {![info exists kit_ports($cell)]} {
            fail "unknown cell $cell"
        }
        set pins {}
        foreach connection [split $body ","] {
            set connection [string trim $connection]
            if {$connection eq ""} {
                continue
            }
            if {![regexp {^\.(\w+)\s*\((.*)\)$} $connection -> pin net]} {
                fail "unparsed connection in $instance: $connection"
            }
            set net [string trim $net]
            if {[regexp {^1'b([01])$} $net -> value]} {
                set net "const_$value"
                lappend constants [list $net $value]
            } elseif {$net ne ""} {
                set net [net_name $net]
            }
            lappend pins $pin $net
        }
        lappend instances [list $cell [net_name $instance] $pins]
    } else {
        fail "unparsed line: $statement"
    }
}

if {!$module_seen || !$end_seen} {
    fail "no complete module sequencer in $verilog_file"
}

# ---------------------------------------------------------------- constants and port buffers
set counter 0
foreach entry [lsort -unique $constants] {
    lassign $entry net value
    set pin [expr {$value ? "HI" : "LO"}]
    lappend instances [list sky130_fd_sc_hd__conb_1 tie_[incr counter] [list $pin $net]]
}
foreach entry $buffers {
    lassign $entry source target
    lappend instances [list sky130_fd_sc_hd__buf_1 port_buffer_[incr counter] [list A $source X $target]]
}

# ---------------------------------------------------------------- SPICE
set out {}
lappend out "* shipeak sequencer gate netlist"
lappend out "* ------------------------------------------------------------------------"
lappend out "* sequencer.spice   sky130_fd_sc_hd gates of the sequencer"
lappend out "* ------------------------------------------------------------------------"
lappend out ""
lappend out ".subckt sequencer [join $top_ports]"
lappend out ""
lappend out "* supply current probe of the gates"
lappend out "Vgates vdd vdd_gates 0"
lappend out ""

set used {}
foreach entry $instances {
    lassign $entry cell instance pins
    array unset pin_net
    array set pin_net $pins
    set nodes {}
    foreach port $kit_ports($cell) {
        switch -- $port {
            VPWR - VPB { lappend nodes vdd_gates }
            VGND - VNB { lappend nodes vss }
            default {
                if {[info exists pin_net($port)] && $pin_net($port) ne ""} {
                    lappend nodes [find $pin_net($port)]
                    unset pin_net($port)
                } else {
                    lappend nodes "open_${instance}_$port"
                }
            }
        }
    }
    if {[array size pin_net] > 0} {
        fail "pins [array names pin_net] of $instance are not ports of $cell"
    }
    lappend out "X$instance [join $nodes] $cell"
    lappend used $cell
}
lappend out ".ends sequencer"
lappend out ""
lappend out "* ---------------------------------------------------------- kit cells"
foreach cell [lsort -unique $used] {
    lappend out {*}$kit_text($cell)
}

set handle [open $spice_file w]
puts $handle [join $out "\n"]
close $handle
