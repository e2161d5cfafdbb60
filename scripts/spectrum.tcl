#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# spectrum.tcl   dark-count spectrum of the model and its gain fit
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] model.tcl]

# ---------------------------------------------------------------- settings
# 500 kHz of dark counts with 8% cross-talk, read after the longest
# window (code 255), and a threshold at half the gain above the baseline.
set dark_rate_khz 500
set crosstalk     0.08
set dark_code     255
set dark_events   10000

# Verilator runs the long record. Its loop unrolling is cut, because the
# model's set-up bisections would otherwise unroll into megabytes of C++.
proc build_dark {root} {
    set folder [file join $::run_dir dark]
    set files [lmap source [concat $::model_sources bench/model_dark.sv] {file join $root $source}]
    set log [file join $::run_dir dark_build.log]
    if {[catch {exec verilator --binary --timing --top-module model_dark --unroll-count 1 \
                    -Wno-fatal -Wno-lint -Wno-style -Mdir $folder -o model_dark {*}$files \
                    > $log 2>@1}]} {
        error "verilator failed: see $log"
    }
    return [file join $folder model_dark]
}

# The model's own held-output gain: the shaper's gain and the detector's
# tracking slope.
proc model_gain {parameters} {
    return [expr {[dict get $parameters gain_high_v] * (1.0 + [dict get $parameters track_slope])}]
}

proc main {} {
    global dark_rate_khz crosstalk dark_code dark_events
    set parameters [start_model_bench]
    set root [pwd]
    set gain [model_gain $parameters]

    set binary [build_dark $root]
    set held [file join $::run_dir held.txt]
    set log [file join $::run_dir dark.log]
    set plusargs [concat [model_plusargs $parameters $::env(SIGNOFF_SEED)] \
        +dark_rate_khz=$dark_rate_khz +crosstalk=$crosstalk +vth_over=[expr {0.5 * $gain}] \
        +events=$dark_events +code=$dark_code +held=$held]
    if {[catch {exec $binary {*}$plusargs > $log 2>@1}]} {
        error "the dark-count run failed: see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[printed_value $text events] != $dark_events} {
        error "the dark-count run read [printed_value $text events] events, not $dark_events"
    }

    figure model_gain_mv_pe [expr {1e3 * $gain}]
    if {[catch {exec python3 [file join $root scripts spectrum_fit.py] $held \
                    --expect-gain-mv [expr {1e3 * $gain}] 2>@1} fit]} {
        error "the spectrum fit failed: $fit"
    }
    puts $fit
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "spectrum.tcl: $message"
        exit 1
    }
}
