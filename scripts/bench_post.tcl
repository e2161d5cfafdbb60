#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# bench_post.tcl   channel bench figures from written waveforms
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Waveforms of a run whose logic was co-simulated. A run in which any
# sequencer output was ever unknown yields no figures.
proc load {name} {
    set waves [load_gates $name]
    set unknown [measure::first_unknown $waves]
    if {$unknown ne ""} {
        error "a sequencer output was unknown at $unknown s"
    }
    return $waves
}

proc load_gates {name} {
    return [measure::read_waves [file join $::run_dir $name.dat]]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# HOLD and RESET of the event whose hold edge is given, from the edges of
# clear: HOLD ends where RESET begins.
proc sequence_lengths {waves hold_edge} {
    set times [measure::wave $waves time]
    set clear [measure::wave $waves v(xdut.clear)]
    set half [measure::half_supply $waves]
    set reset_start [measure::crossing $times $clear $half rise $hold_edge]
    set reset_end [measure::crossing $times $clear $half fall $reset_start]
    return [list [expr {$reset_start - $hold_edge}] [expr {$reset_end - $reset_start}] $reset_end]
}

# Timing of every event of a run, printed so that a miscount shows in
# every bench, not only in the rows that judge it.
proc event_timing {label event} {
    figure event_${label}_hold_delay_ns  [expr {1e9 * ([dict get $event hold_edge] - [dict get $event trigger])}]
    figure event_${label}_valid_delay_ns [expr {1e9 * ([dict get $event valid_edge] - [dict get $event hold_edge])}]
}

proc events {waves names} {
    set result {}
    foreach name $names {
        set event [measure::event $waves [setting pulse_$name]]
        event_timing $name $event
        dict set result $name $event
    }
    return $result
}

# Gain, pedestal, the 1 p.e. peak error and the timing of the 1 p.e.
# event, from lone 1 and 3 p.e. events.
proc lone_event_figures {one three} {
    lassign [measure::gain_pedestal 1 [dict get $one held] 3 [dict get $three held]] gain pedestal
    figure gain_mv_pe        [expr {1e3 * $gain}]
    figure pedestal_mv       [expr {1e3 * $pedestal}]
    figure held_1pe_mv       [expr {1e3 * [dict get $one held]}]
    figure held_3pe_mv       [expr {1e3 * [dict get $three held]}]
    figure peak_error_1pe_mv [expr {1e3 * abs([dict get $one peak_error])}]
    figure hold_delay_ns     [expr {1e9 * ([dict get $one hold_edge] - [dict get $one trigger])}]
    figure valid_delay_ns    [expr {1e9 * ([dict get $one valid_edge] - [dict get $one hold_edge])}]
}

# ---------------------------------------------------------------- benches
proc post_channel {} {
    set waves [load ch_events]
    set events [events $waves {1pe 3pe}]
    set one [dict get $events 1pe]
    lone_event_figures $one [dict get $events 3pe]
    lassign [sequence_lengths $waves [dict get $one hold_edge]] hold_length reset_length
    figure hold_length_ns    [expr {1e9 * $hold_length}]
    figure reset_length_ns   [expr {1e9 * $reset_length}]
}

# Second events are judged by the detector's gap between the hold node
# and the shaper's own peak, against the same gap of a lone pulse, so the
# tail of the earlier pulse, which the channel rightly holds, is no error.
proc post_rearm {} {
    set waves [load rm_events]
    set times [measure::wave $waves time]
    set half [measure::half_supply $waves]
    set trig [measure::wave $waves v(trig)]
    set clear [measure::wave $waves v(xdut.clear)]
    set events [events $waves {lone full rearm behind}]
    set lone_gap [dict get $events lone peak_gap]

    # real HOLD, RESET and re-arm after full scale
    set full [dict get $events full]
    lassign [sequence_lengths $waves [dict get $full hold_edge]] hold_length reset_length rearm
    figure full_hold_length_ns  [expr {1e9 * $hold_length}]
    figure full_reset_length_ns [expr {1e9 * $reset_length}]
    figure rearm_gap_ns         [expr {1e9 * ([setting pulse_rearm] - $rearm)}]
    figure rearm_error_mv       [expr {1e3 * abs([dict get $events rearm peak_gap] - $lone_gap)}]
    figure rearm_shift_mv       [expr {1e3 * ([dict get $events rearm held] - [dict get $events lone held])}]

    # pulses ignored in RESET, and their trigger's release
    set in_reset 1
    foreach name {ignored ignored_again} {
        set rise [measure::crossing $times $trig $half rise [setting pulse_$name]]
        if {[measure::value_at $times $clear $rise] < $half} {
            set in_reset 0
        }
    }
    figure ignored_in_reset  $in_reset
    figure ignored_error_mv  [expr {1e3 * abs([dict get $events behind peak_gap] - $lone_gap)}]
    figure ignored_shift_mv  [expr {1e3 * ([dict get $events behind held] - [dict get $events lone held])}]

    set release [measure::crossing $times $trig $half fall [setting release_from]]
    set fired [measure::crossing $times [measure::wave $waves v(release_step)] 0.5 rise $release]
    set behind [measure::event $waves $fired]
    event_timing release $behind
    figure trig_release_ns         [expr {1e9 * ($release - [setting pulse_ignored_again])}]
    figure release_pulse_delay_ns  [expr {1e9 * ($fired - $release)}]
    figure release_error_mv        [expr {1e3 * abs([dict get $behind peak_gap] - $lone_gap)}]
}

# A 1 p.e. event after an overload must open a window of its own: its
# trigger rises within 300 ns of the pulse, its hold edge comes code x
# 10 ns later and valid 200 ns after that, and it is read before a reset
# pulse ends it.
proc window_event {waves label pulse code} {
    set times [measure::wave $waves time]
    set trig [measure::wave $waves v(trig)]
    if {[catch {measure::crossing $times $trig [measure::half_supply $waves] rise $pulse} trigger]
        || $trigger - $pulse > 300e-9} {
        error "the 1 p.e. pulse at $pulse s opened no window of its own"
    }
    set event [measure::event $waves $pulse]
    event_timing $label $event
    set hold_delay [expr {[dict get $event hold_edge] - $trigger}]
    set valid_delay [expr {[dict get $event valid_edge] - [dict get $event hold_edge]}]
    if {$hold_delay < $code * 10e-9 || $hold_delay > $code * 10e-9 + 15e-9
        || $valid_delay < 195e-9 || $valid_delay > 205e-9} {
        error "the 1 p.e. pulse at $pulse s opened no window of its own"
    }
    set read [expr {[dict get $event valid_edge] + 5e-9}]
    if {[measure::value_at $times [measure::wave $waves v(xdut.clear)] $read] > [measure::half_supply $waves]} {
        error "the event of the pulse at $pulse s ended before it was read"
    }
    return $event
}

# Overloads of 10 and 100 times full scale at hold codes 255 and 30. Two
# microseconds after 10 times full scale the shaper is still a few mV
# above its baseline, so that 1 p.e. and the one 20 ns after trig falls
# are judged by the peak gap, as second events are. Five microseconds
# after 100 times full scale the tail is gone, so that 1 p.e. is judged
# by its held value, which also shows that the preamplifier's gain is back.
proc post_overload {} {
    set waves [load ov_events]
    set times [measure::wave $waves time]
    set half [measure::half_supply $waves]
    set trig [measure::wave $waves v(trig)]

    # 1 p.e. events against the lone one at the same code
    set gaps {}
    set heights {}
    foreach code {255 30} {
        foreach name {lone after_10x after_100x} {
            set event($name) [window_event $waves ${name}_$code [setting pulse_${name}_$code] $code]
        }
        lappend gaps [dict get $event(after_10x) peak_gap] [dict get $event(lone) peak_gap]
        lappend heights [dict get $event(after_100x) held] [dict get $event(lone) held]
        figure overload_10x_shift_${code}_mv [expr {1e3 * ([dict get $event(after_10x) held] - [dict get $event(lone) held])}]
    }
    figure overload_10x_error_mv  [expr {1e3 * [measure::worst_error $gaps]}]
    figure overload_100x_error_mv [expr {1e3 * [measure::worst_error $heights]}]

    # 1 p.e. 20 ns after trig falls, against the lone one at code 30
    set release [measure::crossing $times $trig $half fall [setting release_from]]
    set fired [measure::crossing $times [measure::wave $waves v(release_step)] 0.5 rise $release]
    set behind [window_event $waves release $fired 30]
    figure overload_release_pulse_delay_ns [expr {1e9 * ($fired - $release)}]
    figure overload_release_error_mv [expr {1e3 * abs([dict get $behind peak_gap] - [dict get $event(lone) peak_gap])}]

    # trigger release after each overload, the latest of each size
    foreach size {10x 100x} names {{10x_255 10x_30 10x_release} {100x_255 100x_30}} {
        set delays [lmap name $names {
            set pulse [setting pulse_$name]
            expr {[measure::crossing $times $trig $half fall $pulse] - $pulse}
        }]
        figure overload_${size}_trig_release_ns [expr {1e9 * [tcl::mathfunc::max {*}$delays]}]
    }

    # Preamplifier back within 5 mV of its level before the first pulse,
    # up to the next pulse. After the last overload that is the end of the
    # run, and the 1 p.e. fired on its release adds under 1 mV by then.
    set preamp [measure::wave $waves v(xdut.csa_out)]
    set rest [measure::value_at $times $preamp [setting pulse_lone_255]]
    set returns {}
    foreach code {255 30} {
        lappend returns [measure::recovery $times $preamp $rest [setting pulse_100x_$code] \
            [expr {[setting pulse_after_100x_$code] - 1e-9}] 5e-3]
    }
    figure overload_100x_preamp_return_ns [expr {1e9 * [tcl::mathfunc::max {*}$returns]}]
    figure overload_10x_preamp_return_ns [expr {1e9 * [measure::recovery $times $preamp $rest \
        [setting pulse_10x_release] [lindex $times end] 5e-3]}]
}

proc post_pileup {} {
    set waves [load pu_events]
    set events [events $waves {1pe 3pe lone train}]
    lassign [measure::gain_pedestal 1 [dict get $events 1pe held] 3 [dict get $events 3pe held]] gain
    set lone [dict get $events lone held]
    set train [dict get $events train held]
    figure gain_mv_pe  [expr {1e3 * $gain}]
    figure lone_mv     [expr {1e3 * $lone}]
    figure train_mv    [expr {1e3 * $train}]
    figure error_pe    [measure::pileup_error $train $lone $gain]
}

# The held output from just after the hold-edge step to the last
# nanosecond of HOLD, unscaled, at 1 and 12.5 p.e.: HOLD is the 2.5 us in
# which the output is read.
proc post_droop {} {
    set waves [load dr_events]
    set times [measure::wave $waves time]
    set out [measure::wave $waves v(out)]
    set events [events $waves {1pe full}]
    set worst 0
    foreach name {1pe full} {
        set event [dict get $events $name]
        set hold_edge [dict get $event hold_edge]
        set hold_length [lindex [sequence_lengths $waves $hold_edge] 0]
        set change [measure::held_change $times $out [expr {$hold_edge + 10e-9}] \
            [expr {$hold_edge + $hold_length - 1e-9}]]
        figure droop_${name}_mv [expr {1e3 * $change}]
        figure hold_read_${name}_ns [expr {1e9 * ($hold_length - 11e-9)}]
        set worst [expr {max($worst, abs($change))}]
    }
    figure droop_mv [expr {1e3 * $worst}]
}

proc post_inl {charges} {
    set waves [load inl_events]
    set first [setting first]
    set pitch [setting pitch]
    set heights {}
    set index 0
    foreach charge $charges {
        set event [measure::event $waves [expr {$first + $index * $pitch}]]
        event_timing inl_$index $event
        lappend heights [dict get $event held]
        incr index
    }
    lassign [measure::line_fit $charges $heights] slope
    figure gain_mv_pe [expr {1e3 * $slope}]
    figure inl_pct    [measure::inl_percent $charges $heights 0.5]
}

# The shift is the largest distance of the output from its ripple-free
# value over one clock period after valid, worst over the ripple phases
# (0, 2.5, 5 and 7.5 ns against the clock).
proc post_ripple {phases} {
    set waves [load rp_events]
    set times [measure::wave $waves time]
    set out [measure::wave $waves v(out)]
    set names [concat reference [lmap phase $phases { string cat phase $phase }]]
    set events [events $waves $names]
    set reference [dict get $events reference held]
    set worst 0.0
    foreach phase $phases {
        set from [dict get $events phase$phase valid_edge]
        lassign [measure::extremes $times $out $from [expr {$from + 10e-9}]] highest lowest
        foreach value [list $highest $lowest] {
            set shift [expr {abs($value - $reference)}]
            if {$shift > $worst} { set worst $shift }
        }
    }
    figure pedestal_shift_mv [expr {1e3 * $worst}]

    # trigger edges after the RESET in which the tail pulse rose
    set half [measure::half_supply $waves]
    set armed [measure::crossing $times [measure::wave $waves v(xdut.clear)] $half fall [setting tail_pulse]]
    figure false_trig_edges [measure::count_crossings $times [measure::wave $waves v(trig)] \
        $half rise $armed [lindex $times end]]
}

# Average supply power of the whole channel and the sequencer's own share,
# over [from, to]. The gates draw their current through a zero-volt probe
# inside the gate netlist, so it is also part of i(vsupply).
proc supply_power {waves from to} {
    set times [measure::wave $waves time]
    set supply [lindex [measure::wave $waves v(vdd_dc)] 0]
    set channel [measure::average $times [measure::wave $waves i(vsupply)] $from $to]
    set gates [measure::average $times [measure::wave $waves i(v.xdut.xseq.vgates)] $from $to]
    if {$channel >= 0 || $gates <= 0} {
        error "supply currents of the wrong sign: channel $channel A, sequencer $gates A"
    }
    return [list [expr {-$channel * $supply}] [expr {$gates * $supply}]]
}

# The sequencer as transistors: lone 1 and 3 p.e. events, each in a run
# of its own from power-up. The sequencer's power is averaged over both
# runs from the pulse on.
proc post_channel_gates {} {
    set runs {}
    set events {}
    foreach name {1pe 3pe} {
        set waves [load_gates cg_$name]
        dict set events $name [dict get [events $waves $name] $name]
        lappend runs $waves [setting pulse_$name]
    }
    lone_event_figures [dict get $events 1pe] [dict get $events 3pe]
    set energy 0.0
    set duration 0.0
    foreach {waves pulse} $runs {
        set end [lindex [measure::wave $waves time] end]
        lassign [supply_power $waves $pulse $end] channel_power sequencer_power
        set energy [expr {$energy + $sequencer_power * ($end - $pulse)}]
        set duration [expr {$duration + $end - $pulse}]
    }
    figure sequencer_power_mw [expr {1e3 * $energy / $duration}]
}

# Power is averaged from the pulse to the end of the RESET that follows
# its HOLD, so the run also times HOLD and RESET.
proc post_power {} {
    set waves [load_gates pw_3pe]
    set times [measure::wave $waves time]
    set half [measure::half_supply $waves]
    set pulse [setting pulse_3pe]
    set trigger [measure::crossing $times [measure::wave $waves v(trig)] $half rise $pulse]
    set hold_edge [measure::crossing $times [measure::wave $waves v(xdut.charge)] $half fall $trigger]
    lassign [sequence_lengths $waves $hold_edge] hold_length reset_length reset_end
    lassign [supply_power $waves $pulse $reset_end] channel_power sequencer_power
    figure power_mw           [expr {1e3 * $channel_power}]
    figure sequencer_power_mw [expr {1e3 * $sequencer_power}]
    figure hold_length_ns     [expr {1e9 * $hold_length}]
    figure reset_length_ns    [expr {1e9 * $reset_length}]
}

# The five largest contributors to the output noise power at the shaper
# output, each a figure in percent and its device on a line of its own.
proc post_noise {} {
    set rank 0
    foreach entry [measure::noise_contributors [file join $::run_dir contributors.txt] 5] {
        lassign $entry device percent
        incr rank
        figure contributor_${rank}_pct $percent
        puts "noise contributor $rank: $device"
    }
}


# Times that a deck chose at run time, written as "name value" lines to
# settings.txt in its run folder.
proc setting {name} {
    set path [file join $::run_dir settings.txt]
    if {![file readable $path]} {
        error "settings file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "settings.txt: unreadable line '$line'"
        }
        if {[lindex $line 0] eq $name} {
            return [lindex $line 1]
        }
    }
    error "settings.txt has no $name"
}

# ---------------------------------------------------------------- main

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: bench_post.tcl BENCH"
        exit 2
    }
    set ::run_dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set bench [lindex $argv 0]
    if {[catch {
        switch -- $bench {
            channel  { post_channel }
            rearm    { post_rearm }
            overload { post_overload }
            pileup   { post_pileup }
            droop    { post_droop }
            inl_high { post_inl {1 2 4 6 8 10 12.5} }
            inl_low  { post_inl {8 20 40 60 80 100} }
            ripple   { post_ripple {0 1 2 3} }
            power    { post_power }
            channel_gates { post_channel_gates }
            noise    { post_noise }
            default  { error "unknown bench $bench" }
        }
    } message]} {
        puts stderr "bench_post.tcl $bench: $message"
        exit 1
    }
}
