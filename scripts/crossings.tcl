# ------------------------------------------------------------------------
# crossings.tcl   table of the benches at the range crossings
# ------------------------------------------------------------------------
# Usage: tclsh scripts/crossings.tcl runs CONFIG
#        tclsh scripts/crossings.tcl table CONFIG LOGDIR OUT.rst LIMITS.toml ...

package require Tcl 8.6

namespace eval crossings {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ---------------------------------------------------------------- TOML subset
# Reads the part of TOML that the sign-off files use: tables, arrays of
# tables, and keys holding a string, a number, a boolean or a one-line
# array. Returns a list of {header dict} pairs, the top level under "".
proc crossings::read_toml {path} {
    variable number
    if {![file readable $path]} {
        error "configuration $path is missing"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set sections {}
    set header ""
    set keys [dict create]
    set row 0
    foreach line $lines {
        incr row
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^(\[\[?)\s*([A-Za-z0-9_.]+)\s*(\]\]?)$} $text -> open name close]} {
            if {[string length $open] != [string length $close]} {
                error "$path line $row: unbalanced header '$text'"
            }
            lappend sections [list $header $keys]
            set header $open$name$close
            set keys [dict create]
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $text -> key value]} {
            error "$path line $row: cannot read '$text'"
        }
        dict set keys $key [value $path $row [strip_comment $value]]
    }
    lappend sections [list $header $keys]
    return $sections
}

proc crossings::strip_comment {value} {
    set quoted 0
    for {set i 0} {$i < [string length $value]} {incr i} {
        set char [string index $value $i]
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string trim [string range $value 0 $i-1]]
        }
    }
    return [string trim $value]
}

proc crossings::value {path row text} {
    variable number
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {[regexp "^$number\$" $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item ne ""} {
                lappend items [value $path $row $item]
            }
        }
        return $items
    }
    if {[regexp {^\{.*\}$} $text]} {
        return $text
    }
    error "$path line $row: cannot read the value '$text'"
}

proc crossings::tables {sections header} {
    set found {}
    foreach section $sections {
        lassign $section name keys
        if {$name eq $header} {
            lappend found $keys
        }
    }
    return $found
}

# ---------------------------------------------------------------- runs
# Every bench at every corner of the crossings configuration.
proc crossings::runs {config} {
    set sections [read_toml $config]
    set pairs {}
    foreach bench [tables $sections {[[bench]]}] {
        foreach corner [tables $sections {[[corner]]}] {
            lappend pairs [dict get $bench name] [dict get $corner name]
        }
    }
    if {$pairs eq {}} {
        error "$config names no bench or no corner"
    }
    return $pairs
}

# ---------------------------------------------------------------- run logs
# A log holds what signoff sim printed, then "exit = N". A run that exited
# 0 must print "BENCH CORNER: name=value, ..." with numbers, where a value
# printed more than once reads lo..hi. Returns a dict with status (ran or
# failed), figures (name to {lo hi}) and message.
proc crossings::read_log {path bench corner} {
    variable number
    if {![file readable $path]} {
        error "run log $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle

    if {![regexp {^exit = ([0-9]+)$} [lindex $lines end] -> code]} {
        error "$path: no exit status at its end"
    }
    set summary ""
    foreach line $lines {
        if {[string first "$bench $corner: " $line] == 0} {
            set summary [string range $line [string length "$bench $corner: "] end]
            break
        }
    }

    if {$code != 0} {
        set message $summary
        if {$message eq ""} {
            set message [lindex $lines 0]
        }
        regsub {;\s*see \S+$} $message {} message
        return [dict create status failed figures {} message [string trim $message]]
    }

    if {$summary eq ""} {
        error "$path: no figures of $bench at $corner"
    }
    set figures [dict create]
    foreach pair [split $summary ,] {
        set pair [string trim $pair]
        if {[regexp "^(\[A-Za-z_\]\[A-Za-z0-9_\]*)=($number)\$" $pair -> name value]} {
            dict set figures $name [list $value $value]
        } elseif {[regexp "^(\[A-Za-z_\]\[A-Za-z0-9_\]*)=($number)\\.\\.($number)\$" $pair -> name low high]} {
            if {$low > $high} {
                error "$path: range $pair runs backwards"
            }
            dict set figures $name [list $low $high]
        } else {
            error "$path: cannot read '$pair'"
        }
    }
    return [dict create status ran figures $figures message ""]
}

# ---------------------------------------------------------------- rows
# Rows of the sign-off files that hold at every corner of the
# specification. Rows kept to fewer corners are left out.
proc crossings::read_rows {paths} {
    set rows {}
    set corners {}
    foreach path $paths {
        set sections [read_toml $path]
        foreach corner [tables $sections {[[corner]]}] {
            lappend corners [dict get $corner name]
        }
        lappend rows {*}[tables $sections {[[spec]]}]
    }
    set kept {}
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "a row has no $key"
            }
        }
        if {[dict exists $row corners]} {
            set every 1
            foreach corner $corners {
                if {$corner ni [dict get $row corners]} {
                    set every 0
                }
            }
            if {!$every} {
                continue
            }
        }
        lappend kept $row
    }
    return $kept
}

# met or missed, on the worst of two values
proc crossings::judge {row first second} {
    set low [expr {min($first, $second)}]
    set high [expr {max($first, $second)}]
    set met 1
    if {[dict exists $row min] && $low < [dict get $row min]} {
        set met 0
    }
    if {[dict exists $row max] && $high > [dict get $row max]} {
        set met 0
    }
    if {$met} {
        return met
    }
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        return "missed, stretch"
    }
    return missed
}

proc crossings::limit {row} {
    set unit ""
    if {[dict exists $row unit]} {
        set unit " [dict get $row unit]"
    }
    set min [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set max [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$min ne "" && $max ne ""} {
        return "$min to $max$unit"
    }
    if {$min ne ""} {
        return "$min$unit or more"
    }
    if {$max ne ""} {
        return "$max$unit or less"
    }
    return "none"
}

proc crossings::show {low high} {
    if {$low == $high} {
        return [format %.4g $low]
    }
    return "[format %.4g $low]..[format %.4g $high]"
}

# ---------------------------------------------------------------- reStructuredText
proc crossings::simple_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set i 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $i]} {
                lset widths $i [string length $cell]
            }
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set out [list $rule [format_row $header $widths] $rule]
    foreach row $rows {
        lappend out [format_row $row $widths]
    }
    lappend out $rule
    return [join $out "\n"]
}

proc crossings::format_row {row widths} {
    set cells {}
    foreach cell $row width $widths {
        lappend cells [format "%-*s" $width $cell]
    }
    return [string trimright [join $cells " "]]
}

proc crossings::document {config results rows} {
    set sections [read_toml $config]
    set corners [tables $sections {[[corner]]}]
    set names [lmap corner $corners {dict get $corner name}]

    set corner_rows {}
    foreach corner $corners {
        set passives typical
        if {[dict exists $corner res]} {
            set passives "[dict get $corner res] resistors, [dict get $corner cap] capacitors"
        }
        lappend corner_rows [list [dict get $corner name] [dict get $corner process] \
            "[dict get $corner vdd] V" "[dict get $corner temp] °C" $passives]
    }

    set figure_rows {}
    set failures {}
    foreach bench [tables $sections {[[bench]]}] {
        set bench [dict get $bench name]
        set printed {}
        foreach corner $names {
            set result [dict get $results $bench $corner]
            if {[dict get $result status] eq "failed"} {
                lappend failures [list $bench $corner [dict get $result message]]
            }
            foreach name [dict keys [dict get $result figures]] {
                if {$name ni $printed} {
                    lappend printed $name
                }
            }
        }
        foreach name $printed {
            set judged {}
            foreach row $rows {
                if {[dict get $row figure] eq "$bench.$name"} {
                    lappend judged $row
                }
            }
            if {$judged eq {}} {
                lappend judged {}
            }
            foreach row $judged {
                set cells [list $bench.$name]
                if {$row eq {}} {
                    lappend cells none none
                } else {
                    lappend cells [dict get $row name] [limit $row]
                }
                foreach corner $names {
                    set result [dict get $results $bench $corner]
                    if {[dict get $result status] eq "failed"} {
                        lappend cells "run failed"
                        continue
                    }
                    if {![dict exists $result figures $name]} {
                        lappend cells "no value"
                        continue
                    }
                    lassign [dict get $result figures $name] low high
                    set cell [show $low $high]
                    if {$row ne {}} {
                        append cell " [judge $row $low $high]"
                    }
                    lappend cells $cell
                }
                lappend figure_rows $cells
            }
        }
    }

    set out {}
    lappend out "=================" "shipeak crossings" "=================" ""
    lappend out "This page is generated by scripts/crossings.tcl from the runs of" \
        "\`make crossings\`. Do not edit it by hand." ""
    lappend out "1. Corners" "==========" ""
    lappend out "Each block's shortest bench and the whole-channel bench are run" \
        "once, without mismatch, at the crossings of the specification's" \
        "ranges listed below." ""
    lappend out [simple_table {Corner Process Supply Temperature Passives} $corner_rows] ""
    lappend out "2. Results" "==========" ""
    lappend out "Each figure is judged against the limit of the sign-off row that names" \
        "it. Rows kept to fewer than all of the specification's corners are" \
        "not judged, and rows taken over mismatch samples are judged on the" \
        "one nominal run." \
        "A figure printed more than once is given as its range." ""
    set header [concat Figure Row Limit $names]
    lappend out [simple_table $header $figure_rows] ""
    lappend out "3. Failed runs" "==============" ""
    if {$failures eq {}} {
        lappend out "Every run finished."
    } else {
        lappend out "The runs listed below printed no figures."
        lappend out "" [simple_table {Bench Corner Message} $failures]
    }
    return [join $out "\n"]\n
}

# ---------------------------------------------------------------- main
proc crossings::table {config directory out limits} {
    set rows [read_rows $limits]
    set results [dict create]
    foreach {bench corner} [runs $config] {
        dict set results $bench $corner \
            [read_log [file join $directory $bench.$corner.log] $bench $corner]
    }
    set text [document $config $results $rows]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {$command eq "runs" && [llength $argv] == 2} {
        if {[catch {crossings::runs [lindex $argv 1]} pairs]} {
            puts stderr "crossings: $pairs"
            exit 1
        }
        foreach {bench corner} $pairs {
            puts "$bench $corner"
        }
    } elseif {$command eq "table" && [llength $argv] >= 5} {
        lassign $argv -> config directory out
        if {[catch {crossings::table $config $directory $out [lrange $argv 4 end]} message]} {
            puts stderr "crossings: $message"
            exit 1
        }
    } else {
        puts stderr "usage: crossings.tcl runs CONFIG"
        puts stderr "       crossings.tcl table CONFIG LOGDIR OUT.rst LIMITS.toml ..."
        exit 2
    }
}
