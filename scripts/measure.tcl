# ------------------------------------------------------------------------
# measure.tcl   waveform measurements for the channel benches
# ------------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {
    namespace export *
}

# ---------------------------------------------------------------- waveform files
# Reads a file written by ngspice's wrdata with wr_singlescale and
# wr_vecnames set. Returns a dict from vector name to its list of values,
# with the scale under "time".
proc measure::read_waves {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform file $path holds no samples"
    }
    set names [lmap name [regexp -all -inline {\S+} [lindex $lines 0]] {
        string tolower $name
    }]
    if {[llength $names] < 2} {
        error "waveform file $path has no vector names"
    }
    set names [lreplace $names 0 0 time]
    set columns [lrepeat [llength $names] {}]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $row: [llength $fields] fields, expected [llength $names]"
        }
        set column 0
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path line $row: '$field' is not a number"
            }
            lset columns $column end+1 $field
            incr column
        }
    }
    set waves [dict create]
    foreach name $names values $columns {
        dict set waves $name $values
    }
    set times [dict get $waves time]
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < [lindex $times $i-1]} {
            error "$path: time runs backwards at sample $i"
        }
    }
    return $waves
}

# Logic threshold of a run, half its supply at the last sample, where a
# supply ramped at start-up has reached its value.
proc measure::half_supply {waves} {
    return [expr {[lindex [wave $waves v(vdd_dc)] end] / 2.0}]
}

proc measure::wave {waves name} {
    set key [string tolower $name]
    if {![dict exists $waves $key]} {
        error "no vector $name in the waveform file"
    }
    return [dict get $waves $key]
}

# The co-simulated sequencer raises its unknown flag once any output has
# been unknown. Returns the time the flag first rose, or an empty string.
proc measure::first_unknown {waves} {
    set times [wave $waves time]
    set flags [wave $waves v(xdut.xseq.unknown)]
    set half [half_supply $waves]
    foreach time $times flag $flags {
        if {$flag > $half} {
            return $time
        }
    }
    return ""
}

# ---------------------------------------------------------------- point measures
# Time of the count-th crossing of level in direction rise or fall, at or
# after time from, interpolated linearly.
proc measure::crossing {times values level direction {from 0} {count 1}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set seen 0
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous > $level && $value <= $level}]
        }
        if {$crossed} {
            set share [expr {($level - $previous) / double($value - $previous)}]
            set at [expr {$previous_time + $share * ($time - $previous_time)}]
            if {$at >= $from && [incr seen] == $count} {
                return $at
            }
        }
        set previous_time $time
        set previous $value
    }
    error "no $direction crossing number $count of $level after $from"
}

# Number of crossings of level in direction within [from, to].
proc measure::count_crossings {times values level direction from to} {
    set count 0
    while {![catch {crossing $times $values $level $direction $from [expr {$count + 1}]} at]
           && $at <= $to} {
        incr count
    }
    return $count
}

proc measure::value_at {times values at} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$at < $first || $at > $last} {
        error "time $at lies outside the run ($first to $last)"
    }
    set previous_time $first
    set previous [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            set share [expr {($at - $previous_time) / double($time - $previous_time)}]
            return [expr {$previous + $share * ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
}

# Change of values from time from to time to, which must come later.
proc measure::held_change {times values from to} {
    if {$to <= $from} {
        error "reading ends at $to, not after its start at $from"
    }
    return [expr {[value_at $times $values $to] - [value_at $times $values $from]}]
}

# Time from which values stay within tolerance of target up to time to:
# the last sample before to that lay outside, or the first sample.
proc measure::settled {times values target tolerance to} {
    if {$to < [lindex $times 0] || $to > [lindex $times end]} {
        error "time $to lies outside the run"
    }
    set since [lindex $times 0]
    foreach time $times value $values {
        if {$time > $to} {
            break
        }
        if {abs($value - $target) > $tolerance} {
            set since $time
        }
    }
    return $since
}

# Time after from until values are back for good within tolerance of
# rest: the last sample in (from, to] outside the band, or zero if none
# was. A run still outside the band at to fails.
proc measure::recovery {times values rest from to tolerance} {
    if {$to <= $from} {
        error "empty recovery interval $from to $to"
    }
    if {abs([value_at $times $values $to] - $rest) > $tolerance} {
        error "not back within $tolerance of $rest by $to"
    }
    set outside $from
    foreach time $times value $values {
        if {$time > $to} {
            break
        }
        if {$time > $from && abs($value - $rest) > $tolerance} {
            set outside $time
        }
    }
    return [expr {$outside - $from}]
}

# Largest and smallest value within [from, to], the ends included.
proc measure::extremes {times values from to} {
    set highest [value_at $times $values $from]
    set lowest $highest
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            if {$value > $highest} { set highest $value }
            if {$value < $lowest} { set lowest $value }
        }
    }
    set end [value_at $times $values $to]
    if {$end > $highest} { set highest $end }
    if {$end < $lowest} { set lowest $end }
    return [list $highest $lowest]
}

# Largest sample within [from, to] and its time.
proc measure::peak {times values from to} {
    set highest ""
    foreach time $times value $values {
        if {$time >= $from && $time <= $to && ($highest eq "" || $value > $highest)} {
            set highest $value
            set at $time
        }
    }
    if {$highest eq ""} {
        error "no sample between $from and $to"
    }
    return [list $highest $at]
}

# Time average of values over [from, to], by the trapezoid rule.
proc measure::average {times values from to} {
    if {$to <= $from} {
        error "empty averaging interval $from to $to"
    }
    set area 0.0
    set previous_time $from
    set previous [value_at $times $values $from]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            set area [expr {$area + 0.5 * ($value + $previous) * ($time - $previous_time)}]
            set previous_time $time
            set previous $value
        }
    }
    set end [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($end + $previous) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# ---------------------------------------------------------------- events
# One event of the channel: trigger, hold edge and valid edge, the held
# output read after valid, and two views of the detector. peak_error is
# the hold node's rise against the shaper's own rise, both from their
# levels just before the pulse. peak_gap is the hold node at the hold edge
# less the shaper's largest value in the window, which holds on the tail
# of an earlier pulse too.
proc measure::event {waves pulse_time {read_delay 5e-9}} {
    set times [wave $waves time]
    set half [half_supply $waves]
    set trigger [crossing $times [wave $waves v(trig)] $half rise $pulse_time]
    set hold_edge [crossing $times [wave $waves v(xdut.charge)] $half fall $trigger]
    set valid_edge [crossing $times [wave $waves v(valid)] $half rise $hold_edge]
    set shaper [wave $waves v(xdut.sh)]
    set node [wave $waves v(xdut.hold)]
    set before [expr {$pulse_time - 1e-9}]
    set shaper_peak [lindex [extremes $times $shaper $pulse_time $hold_edge] 0]
    set shaper_rise [expr {$shaper_peak - [value_at $times $shaper $before]}]
    set hold_end [value_at $times $node [expr {$hold_edge - 1e-9}]]
    set hold_rise [expr {$hold_end - [value_at $times $node $before]}]
    return [dict create \
        trigger    $trigger \
        hold_edge  $hold_edge \
        valid_edge $valid_edge \
        held       [value_at $times [wave $waves v(out)] [expr {$valid_edge + $read_delay}]] \
        peak_error [expr {$hold_rise - $shaper_rise}] \
        peak_gap   [expr {$hold_end - $shaper_peak}]]
}

# ---------------------------------------------------------------- figures
# Least-squares line through the points; returns slope and intercept.
proc measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "a line fit needs three or more x, y pairs"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "a line fit needs two or more distinct x values"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# Largest distance from the least-squares line, in percent of full scale.
proc measure::inl_percent {charges heights full_scale} {
    if {$full_scale <= 0} {
        error "full scale must be positive"
    }
    lassign [line_fit $charges $heights] slope intercept
    set worst 0.0
    foreach x $charges y $heights {
        set residual [expr {abs($y - ($slope * $x + $intercept))}]
        if {$residual > $worst} { set worst $residual }
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# Gain and pedestal from two lone pulses of different charge.
proc measure::gain_pedestal {charge_a held_a charge_b held_b} {
    if {$charge_a == $charge_b} {
        error "the two pulses must differ in charge"
    }
    set gain [expr {($held_b - $held_a) / double($charge_b - $charge_a)}]
    if {$gain <= 0} {
        error "gain $gain is not positive"
    }
    return [list $gain [expr {$held_a - $gain * $charge_a}]]
}

# Largest distance between a value and its reference, from a flat list
# of value, reference pairs.
proc measure::worst_error {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "worst_error needs value and reference pairs"
    }
    set worst 0.0
    foreach {value reference} $pairs {
        set distance [expr {abs($value - $reference)}]
        if {$distance > $worst} { set worst $distance }
    }
    return $worst
}

# Pile-up error in photo-electrons: the train's held value against the
# lone pulse's, in units of the gain.
proc measure::pileup_error {train lone gain} {
    if {$gain <= 0} {
        error "gain $gain is not positive"
    }
    return [expr {abs($train - $lone) / $gain}]
}

# Largest contributors to an integrated output noise, from ngspice's
# per-device summary (noise with one point a summary, then print all).
# Each device's total is the line onoise_total.m.X.msky130_... for a
# transistor and the sum of its body and head lines for a resistor.
# Returns name and percent of the output noise power, largest first.
proc measure::noise_contributors {path count} {
    if {![file exists $path]} {
        error "noise summary $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set total ""
    set powers [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*onoise_total(\S*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "noise summary line '$line' holds no number"
        }
        if {$name eq ""} {
            set total $value
            continue
        }
        if {![regexp {^\.m\.(\S+?)\.msky130_[^.]+$} $name -> device]
                && ![regexp {^_r\.(\S+)\.(?:rbody|rhead)$} $name -> device]} {
            continue
        }
        set power [expr {$value * $value}]
        if {[dict exists $powers $device]} {
            set power [expr {$power + [dict get $powers $device]}]
        }
        dict set powers $device $power
    }
    if {$total eq "" || $total <= 0} {
        error "noise summary $path has no total"
    }
    if {[dict size $powers] == 0} {
        error "noise summary $path has no device totals"
    }
    set ranked {}
    dict for {device power} $powers {
        lappend ranked [list $device [expr {100.0 * $power / ($total * $total)}]]
    }
    return [lrange [lsort -real -decreasing -index 1 $ranked] 0 [expr {$count - 1}]]
}
