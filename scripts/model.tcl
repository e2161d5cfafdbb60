#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# model.tcl   model parameters from block runs, model against channel
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] command.tcl]

# ---------------------------------------------------------------- settings
# Pulses of the front-end run, 2 us apart, in each range.
set front_times   {0.2e-6 2.2e-6 4.2e-6 6.2e-6}
set front_charges {high {2 5 8 11} low {16 40 64 88}}
set front_stop    8.2e-6

# Events of the detector run, as the sequencer would time them.
set detector_pulses  {0.6e-6 4.0e-6}
set detector_trigger 60e-9
set detector_window  300e-9
set detector_hold    2.5e-6
set valid_delay      200e-9

# The comparison: the high range with the whole channel's event train.
set channel_charges {1 3 6 12.5}
set channel_times   {1.72e-6 3.22e-6 4.72e-6 6.22e-6}
set channel_stop    7.0e-6
set channel_code    30
set reset_after     0.8e-6
set release_time    5.5e-9
set threshold_over  0.02

# The order of the model's plusargs.
set model_parameters {
    baseline_v gain_high_v gain_low_v peaking_high_ns peaking_low_ns
    noise_high_v noise_low_v threshold_offset_v hysteresis_v disc_delay_ns
    follow_offset_v track_offset_v track_slope droop_v_us buffer_offset_v
}

# ---------------------------------------------------------------- fits
# Gain of a chain whose rise is proportional to charge, by least squares
# through the origin.
proc origin_gain {charges rises} {
    if {[llength $charges] < 2 || [llength $charges] != [llength $rises]} {
        error "a gain needs two or more charge and rise pairs"
    }
    set numerator 0.0
    set denominator 0.0
    foreach charge $charges rise $rises {
        set numerator [expr {$numerator + $charge * $rise}]
        set denominator [expr {$denominator + $charge * $charge}]
    }
    return [expr {$numerator / $denominator}]
}

# Tracking error as offset plus slope times the height above the
# baseline, from two events of different height.
proc tracking_line {height_a error_a height_b error_b} {
    if {$height_a == $height_b} {
        error "the tracking line needs two different heights"
    }
    set slope [expr {($error_b - $error_a) / ($height_b - $height_a)}]
    return [list [expr {$error_a - $slope * $height_a}] $slope]
}

proc mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Largest difference between two lists of held values, in the same order.
proc agreement {model channel} {
    if {[llength $model] == 0 || [llength $model] != [llength $channel]} {
        error "the model gave [llength $model] held values against [llength $channel]"
    }
    set worst 0.0
    foreach a $model b $channel {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# Held values that the model's testbench printed as held_N = value.
proc model_held {text count} {
    set held {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend held [printed_value $text held_$index]
    }
    if {[printed_value $text events] != $count} {
        error "the model read [printed_value $text events] events, not $count"
    }
    return $held
}

# ---------------------------------------------------------------- front end
# Rise above the level before each pulse and its time from the pulse.
proc pulse_rises {waves times} {
    set scale [measure::wave $waves time]
    set shaper [measure::wave $waves v(so)]
    set rises {}
    set peaking {}
    foreach time $times {
        set before [measure::value_at $scale $shaper [expr {$time - 1e-9}]]
        lassign [measure::peak $scale $shaper $time [expr {$time + 1.5e-6}]] peak at
        lappend rises [expr {$peak - $before}]
        lappend peaking [expr {$at - $time}]
    }
    return [list $rises $peaking]
}

proc run_front {} {
    global front_times front_charges front_stop
    set control [list .control "set wr_singlescale" "set wr_vecnames" "option itl1=500 itl6=200"]
    foreach range {high low} setting {0 1} {
        lappend control "alterparam range = $setting"
        foreach charge [dict get $front_charges $range] time $front_times index {1 2 3 4} {
            lappend control "alterparam npe$index = $charge" "alterparam t$index = $time"
        }
        lappend control reset op
        if {$range eq "high"} {
            lappend control "let baseline_v = v(so)" {echo "baseline_v = $&baseline_v"} \
                "let vth_v = v(so) + 0.02" {alter vth dc = $&vth_v}
        }
        lappend control "noise v(so) vref dec 20 1k 1g" "let noise_${range}_v = onoise_total" \
            "echo \"noise_${range}_v = \$&noise_${range}_v\""
        # the high range's spectrum, for the datasheet
        if {$range eq "high"} {
            lappend control "wrdata [file join $::run_dir front_noise_high.dat] noise1.onoise_spectrum"
        }
        lappend control \
            "save so" "tran 0.5n $front_stop 0 0.5n" "wrdata [file join $::run_dir front_$range.dat] v(so)"
    }
    lappend control .endc
    set text [simulate front [write_deck front bench/model_front.spice $control]]

    set result [dict create baseline_v [printed_value $text baseline_v]]
    foreach range {high low} {
        lassign [pulse_rises [measure::read_waves [file join $::run_dir front_$range.dat]] $front_times] rises peaking
        dict set result rises_$range $rises
        dict set result gain_${range}_v [origin_gain [dict get $front_charges $range] $rises]
        dict set result peaking_${range}_ns [expr {1e9 * [mean $peaking]}]
        dict set result noise_${range}_v [printed_value $text noise_${range}_v]
    }
    return $result
}

# ---------------------------------------------------------------- detector and buffer
proc run_detector {charges} {
    global detector_pulses detector_trigger detector_window detector_hold valid_delay
    lassign $detector_pulses first second
    set control [list .control \
        "alterparam npe1 = [lindex $charges 0]" "alterparam npe2 = [lindex $charges 1]" \
        "alterparam pulse1 = $first" "alterparam pulse2 = $second" \
        "alterparam trigger = $detector_trigger" "alterparam window = $detector_window" \
        "alterparam hold = $detector_hold" reset \
        "save sh hold out" "tran 0.5n [expr {$second + $detector_trigger + $detector_window + $detector_hold}] 0 1n"]
    set rest [expr {$first - 10e-9}]
    lappend control "meas tran rest_sh find v(sh) at=$rest" \
        "meas tran rest_hold find v(hold) at=$rest" "meas tran rest_out find v(out) at=$rest"
    foreach pulse $detector_pulses index {1 2} {
        set close [expr {$pulse + $detector_trigger + $detector_window}]
        set read [expr {$close + $valid_delay}]
        set late [expr {$close + $detector_hold - 100e-9}]
        lappend control "meas tran peak$index max v(sh) from=$pulse to=$close" \
            "meas tran held$index find v(hold) at=$read" \
            "meas tran out$index find v(out) at=$read" \
            "meas tran late$index find v(hold) at=$late"
    }
    foreach name {rest_sh rest_hold rest_out peak1 held1 out1 late1 peak2 held2 out2 late2} {
        lappend control "echo \"$name = \$&$name\""
    }
    lappend control .endc
    set text [simulate detector [write_deck detector bench/model_detector.spice $control]]
    foreach name {rest_sh rest_hold rest_out peak1 held1 out1 late1 peak2 held2 out2 late2} {
        set $name [printed_value $text $name]
    }

    set follow [expr {$rest_hold - $rest_sh}]
    set errors {}
    set rises {}
    foreach peak [list $peak1 $peak2] held [list $held1 $held2] {
        lappend rises [expr {$peak - $rest_sh}]
        lappend errors [expr {$held - $peak - $follow}]
    }
    lassign [tracking_line [lindex $rises 0] [lindex $errors 0] [lindex $rises 1] [lindex $errors 1]] offset slope
    set span [expr {1e6 * ($detector_hold - 100e-9 - $valid_delay)}]
    return [dict create \
        follow_offset_v $follow \
        track_offset_v  $offset \
        track_slope     $slope \
        droop_v_us      [mean [list [expr {($held1 - $late1) / $span}] [expr {($held2 - $late2) / $span}]]] \
        buffer_offset_v [mean [list [expr {$rest_out - $rest_hold}] [expr {$out1 - $held1}] [expr {$out2 - $held2}]]]]
}

# ---------------------------------------------------------------- discriminator
# Trip points from a 20 uV/ns ramp up and down, then the delay from a
# step to 10 mV above the rising trip point.
proc run_disc {threshold} {
    set low [expr {$threshold - 0.03}]
    set high [expr {$threshold + 0.03}]
    set step_at 0.5e-6
    set control [list .control \
        "alterparam threshold = $threshold" "alterparam low = $low" "alterparam high = $high" \
        "alterparam ramp = 3u" "alterparam flat = 0.5u" reset op \
        "let half_v = v(vdd) / 2" {set half = "$&half_v"} \
        "save in trig" "tran 1n 7u 0 2n" \
        {meas tran trip_up find v(in) when v(trig)=$half rise=1} \
        {meas tran trip_down find v(in) when v(trig)=$half fall=1} \
        {echo "trip_up = $&trip_up"} {echo "trip_down = $&trip_down"} \
        "let step_v = trip_up + 0.01" {set step = "$&step_v"} \
        "alterparam high = $low" "alterparam step_at = $step_at" {alterparam step_to = $step} reset \
        "save in trig" "tran 0.1n 1u 0 0.2n" \
        {meas tran trip_at when v(trig)=$half rise=1} \
        {echo "trip_at = $&trip_at"} .endc]
    set text [simulate disc [write_deck disc bench/model_disc.spice $control]]
    set trip_up [printed_value $text trip_up]
    set trip_down [printed_value $text trip_down]
    return [dict create \
        threshold_offset_v [expr {$trip_up - $threshold}] \
        hysteresis_v       [expr {$trip_up - $trip_down}] \
        disc_delay_ns      [expr {1e9 * ([printed_value $text trip_at] - $step_at - 0.5e-9)}]]
}

# Every parameter of the model at the corner.
proc block_parameters {} {
    set front [run_front]
    set baseline [dict get $front baseline_v]
    set charges [dict get $::front_charges high]
    set parameters [dict merge $front [run_detector [list [lindex $charges 0] [lindex $charges end]]] \
        [run_disc [expr {$baseline + $::threshold_over}]]]
    foreach name $::model_parameters {
        if {![dict exists $parameters $name]} {
            error "no $name from the block runs"
        }
    }
    return $parameters
}

proc print_parameters {parameters} {
    foreach {name scale figure_name} {
        baseline_v         1e3 baseline_mv
        gain_high_v        1e3 gain_high_mv_pe
        gain_low_v         1e3 gain_low_mv_pe
        peaking_high_ns    1   peaking_high_ns
        peaking_low_ns     1   peaking_low_ns
        noise_high_v       1e6 noise_high_uv
        noise_low_v        1e6 noise_low_uv
        threshold_offset_v 1e3 threshold_offset_mv
        hysteresis_v       1e3 hysteresis_mv
        disc_delay_ns      1   disc_delay_ns
        follow_offset_v    1e3 follow_offset_mv
        track_offset_v     1e3 track_offset_mv
        track_slope        1e2 track_slope_pct
        droop_v_us         1e6 droop_uv_us
        buffer_offset_v    1e3 buffer_offset_mv
    } {
        figure $figure_name [expr {$scale * [dict get $parameters $name]}]
    }
}

# ---------------------------------------------------------------- model
# Icarus builds the model, its RTL sequencer and the testbench in the run
# folder, and runs them with the parameters as plusargs.
proc model_plusargs {parameters seed} {
    set plusargs {}
    foreach name $::model_parameters {
        lappend plusargs "+$name=[dict get $parameters $name]"
    }
    lappend plusargs "+seed=$seed"
    return $plusargs
}

proc run_model {root name top sources plusargs} {
    set image [file join $::run_dir $name.vvp]
    set log [file join $::run_dir $name.log]
    set files [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$files 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    if {[catch {exec vvp -n $image {*}$plusargs > $log 2>@1} message]} {
        error "the $name model run failed: see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return $text
}

set model_sources {rtl/sequencer.sv model/shipeak.sv bench/sipm.sv}

# ---------------------------------------------------------------- channel
proc run_channel {root} {
    global channel_charges channel_times channel_stop channel_code reset_after
    set saved {v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out)
        v(xdut.xseq.unknown)}
    set control [list ".save [join $saved]" .control "set wr_singlescale" "set wr_vecnames" \
        "alterparam range = 0" "alterparam code = $channel_code"]
    foreach charge $channel_charges time $channel_times index {1 2 3 4} {
        lappend control "alterparam npe$index = $charge" "alterparam t$index = $time" \
            "alterparam reset$index = [expr {$time + $reset_after}]"
    }
    lappend control reset "tran 0.5n $channel_stop 0 0.5n" \
        "wrdata [file join $::run_dir channel.dat] [join $saved]" .endc
    simulate channel [write_deck channel [list bench/fixture.spice [cosim_view $root]] $control]
    set waves [load channel]
    return [lmap time $channel_times {dict get [measure::event $waves $time] held}]
}

proc compare {root parameters seed} {
    global channel_charges channel_times channel_stop channel_code reset_after release_time threshold_over
    # ngspice's transient is noiseless, so the model runs quiet here.
    dict set parameters noise_high_v 0
    dict set parameters noise_low_v 0
    set plusargs [model_plusargs $parameters $seed]
    foreach charge $channel_charges time $channel_times index {1 2 3 4} {
        lappend plusargs "+npe$index=$charge" "+t$index=[expr {1e9 * $time}]" \
            "+reset$index=[expr {1e9 * ($time + $reset_after) + 0.5}]"
    }
    lappend plusargs "+release=[expr {1e9 * $release_time}]" "+vth_over=$threshold_over" \
        "+stop=[expr {1e9 * $channel_stop}]" "+code=$channel_code" "+range=0"
    set text [run_model $root model_channel model_channel \
        [concat $::model_sources bench/model_channel.sv] $plusargs]
    return [model_held $text [llength $channel_charges]]
}

# Run folder, seed check and printed parameters of a bench that runs the
# model.
proc start_model_bench {} {
    require_environment
    set ::run_dir $::env(SIGNOFF_DIR)
    if {![info exists ::env(SIGNOFF_SEED)]} {
        error "SIGNOFF_SEED is not set"
    }
    set parameters [block_parameters]
    print_parameters $parameters
    return $parameters
}

proc main {} {
    set parameters [start_model_bench]
    set root [pwd]
    set model [compare $root $parameters $::env(SIGNOFF_SEED)]
    set channel [run_channel $root]
    foreach charge $::channel_charges a $model b $channel {
        set label [string map {. p} $charge]
        figure model_held_${label}pe_mv   [expr {1e3 * $a}]
        figure channel_held_${label}pe_mv [expr {1e3 * $b}]
    }
    figure agreement_mv [expr {1e3 * [agreement $model $channel]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
