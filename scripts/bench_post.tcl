#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# bench_post.tcl   channel bench figures from written waveforms
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc load {name} {
    return [measure::read_waves [file join $::run_dir $name.dat]]
}

# First pulse of every run, the fixture's t1.
set first_pulse 220e-9

proc held {name pulse_time} {
    return [dict get [measure::event [load $name] $pulse_time] held]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ---------------------------------------------------------------- benches
proc post_channel {} {
    set one [measure::event [load ch_1pe] $::first_pulse]
    set three [measure::event [load ch_3pe] $::first_pulse]
    lassign [measure::gain_pedestal 1 [dict get $one held] 3 [dict get $three held]] gain pedestal
    figure gain_mv_pe        [expr {1e3 * $gain}]
    figure pedestal_mv       [expr {1e3 * $pedestal}]
    figure held_1pe_mv       [expr {1e3 * [dict get $one held]}]
    figure held_3pe_mv       [expr {1e3 * [dict get $three held]}]
    figure peak_error_1pe_mv [expr {1e3 * abs([dict get $one peak_error])}]
    figure hold_delay_ns     [expr {1e9 * ([dict get $one hold_edge] - [dict get $one trigger])}]
    figure valid_delay_ns    [expr {1e9 * ([dict get $one valid_edge] - [dict get $one hold_edge])}]
}

# Second events are judged by the detector's gap between the hold node
# and the shaper's own peak, against the same gap of a lone pulse, so the
# tail of the earlier pulse, which the channel rightly holds, is no error.
# The real distance of the second pulse from the re-arm is printed too.
proc post_rearm {} {
    set second_pulse [setting rearm_second]
    set ignored_pulse [setting ignored_pulse]
    set last_pulse [setting ignored_second]
    set lone [measure::event [load rm_lone] $::first_pulse]

    set after_event [load rm_after]
    set first [measure::event $after_event $::first_pulse]
    set second [measure::event $after_event $second_pulse]
    set times [measure::wave $after_event time]
    set half [measure::half_supply $after_event]
    set rearm [measure::crossing $times [measure::wave $after_event v(xdut.clear)] $half fall \
        [dict get $first hold_edge]]
    figure rearm_gap_ns    [expr {1e9 * ($second_pulse - $rearm)}]
    figure rearm_error_mv  [expr {1e3 * abs([dict get $second peak_gap] - [dict get $lone peak_gap])}]
    figure rearm_shift_mv  [expr {1e3 * ([dict get $second held] - [dict get $lone held])}]

    set ignored [load rm_ignored]
    set times [measure::wave $ignored time]
    set half [measure::half_supply $ignored]
    set clear [measure::wave $ignored v(xdut.clear)]
    set ignored_trigger [measure::crossing $times [measure::wave $ignored v(trig)] $half rise $ignored_pulse]
    set last [measure::event $ignored $last_pulse]
    figure ignored_in_reset  [expr {[measure::value_at $times $clear $ignored_trigger] > $half}]
    figure ignored_error_mv  [expr {1e3 * abs([dict get $last peak_gap] - [dict get $lone peak_gap])}]
    figure ignored_shift_mv  [expr {1e3 * ([dict get $last held] - [dict get $lone held])}]
}

proc post_pileup {} {
    lassign [measure::gain_pedestal 1 [held pu_1pe $::first_pulse] 3 [held pu_3pe $::first_pulse]] gain
    set lone [held pu_lone $::first_pulse]
    set train [held pu_train $::first_pulse]
    figure gain_mv_pe  [expr {1e3 * $gain}]
    figure lone_mv     [expr {1e3 * $lone}]
    figure train_mv    [expr {1e3 * $train}]
    figure error_pe    [measure::pileup_error $train $lone $gain]
}

# Droop is the held output's change from the valid edge to just before
# RESET, scaled to the whole 2.5 us after the hold edge.
proc post_droop {} {
    set waves [load dr_6pe]
    set event [measure::event $waves $::first_pulse]
    set times [measure::wave $waves time]
    set out [measure::wave $waves v(out)]
    set start [expr {[dict get $event valid_edge] + 5e-9}]
    set end [expr {[dict get $event hold_edge] + 2490e-9}]
    set change [expr {[measure::value_at $times $out $end] - [measure::value_at $times $out $start]}]
    figure droop_mv [expr {1e3 * abs($change) * 2500e-9 / ($end - [dict get $event hold_edge] - ($start - [dict get $event hold_edge]))}]
}

proc post_inl {prefix charges} {
    set heights [lmap charge $charges { held ${prefix}_$charge $::first_pulse }]
    lassign [measure::line_fit $charges $heights] slope
    figure gain_mv_pe [expr {1e3 * $slope}]
    figure inl_pct    [measure::inl_percent $charges $heights 0.5]
}

# The shift is the largest distance of the output from its ripple-free
# value over one clock period after valid, worst over the ripple phases.
proc post_ripple {phases} {
    set reference [held rp_ref $::first_pulse]
    set worst 0.0
    foreach phase $phases {
        set waves [load rp_phase$phase]
        set event [measure::event $waves $::first_pulse]
        set from [dict get $event valid_edge]
        lassign [measure::extremes [measure::wave $waves time] [measure::wave $waves v(out)] \
            $from [expr {$from + 10e-9}]] highest lowest
        foreach value [list $highest $lowest] {
            set shift [expr {abs($value - $reference)}]
            if {$shift > $worst} { set worst $shift }
        }
    }
    figure pedestal_shift_mv [expr {1e3 * $worst}]

    set tail [load rp_tail]
    set times [measure::wave $tail time]
    set half [measure::half_supply $tail]
    figure false_trig_edges [measure::count_crossings $times [measure::wave $tail v(trig)] \
        $half rise [setting tail_armed] [lindex $times end]]
}

# The run covers one whole event, so it also times HOLD and RESET from the
# hold edge to the clear edges.
proc post_power {} {
    set waves [load pw_3pe]
    set times [measure::wave $waves time]
    set current [measure::average $times [measure::wave $waves i(vsupply)] 50e-9 [lindex $times end]]
    set supply [lindex [measure::wave $waves v(vdd_dc)] 0]
    figure power_mw [expr {-1e3 * $current * $supply}]

    set half [expr {$supply / 2.0}]
    set trigger [measure::crossing $times [measure::wave $waves v(trig)] $half rise $::first_pulse]
    set hold_edge [measure::crossing $times [measure::wave $waves v(xdut.charge)] $half fall $trigger]
    set clear [measure::wave $waves v(xdut.clear)]
    set reset_start [measure::crossing $times $clear $half rise $hold_edge]
    set reset_end [measure::crossing $times $clear $half fall $reset_start]
    figure hold_length_ns  [expr {1e9 * ($reset_start - $hold_edge)}]
    figure reset_length_ns [expr {1e9 * ($reset_end - $reset_start)}]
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
            pileup   { post_pileup }
            droop    { post_droop }
            inl_high { post_inl inl {1 2 4 6 8 10 12.5} }
            inl_low  { post_inl inl {8 20 40 60 80 100} }
            ripple   { post_ripple {0 2.5 5 7.5} }
            power    { post_power }
            default  { error "unknown bench $bench" }
        }
    } message]} {
        puts stderr "bench_post.tcl $bench: $message"
        exit 1
    }
}
