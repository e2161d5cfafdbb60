# ------------------------------------------------------------------------
# measure.test   tests of the bench measurements
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]
set post [file join $here .. scripts bench_post.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# ---------------------------------------------------------------- waveform files
test read-clean {columns by name, scale as time} -body {
    set waves [measure::read_waves [file join $cases waves_clean.dat]]
    list [dict get $waves time] [dict get $waves v(trig)]
} -result {{0 1e-9 2e-9} {0 0.9 1.8}}

test read-missing {a missing file fails} -body {
    measure::read_waves [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a field that is no number fails} -body {
    measure::read_waves [file join $cases waves_garbled.dat]
} -returnCodes error -match glob -result {*is not a number*}

test read-ragged {a short row fails} -body {
    measure::read_waves [file join $cases waves_ragged.dat]
} -returnCodes error -match glob -result {*fields, expected*}

test read-backwards {time running backwards fails} -body {
    measure::read_waves [file join $cases waves_backwards.dat]
} -returnCodes error -match glob -result {*backwards*}

test read-empty {a header alone fails} -body {
    measure::read_waves [file join $cases waves_header_only.dat]
} -returnCodes error -match glob -result {*no samples*}

test wave-unknown {an absent vector fails} -body {
    measure::wave [dict create time {0 1}] v(hold)
} -returnCodes error -match glob -result {*no vector*}

# ---------------------------------------------------------------- point measures
set ramp_t {0 1 2 3 4}
set triangle {0 1 0 1 0}

test crossing-rise {interpolated rising crossing} -body {
    near [measure::crossing {0 1} {0 1} 0.25 rise] 0.25
} -result 1

test crossing-fall {a falling crossing is not taken for a rising one} -body {
    list [measure::crossing $ramp_t $triangle 0.5 fall] \
         [measure::crossing $ramp_t $triangle 0.5 rise 0 2]
} -result {1.5 2.5}

test crossing-after {crossings before the start time are skipped} -body {
    measure::crossing $ramp_t $triangle 0.5 rise 1
} -result 2.5

test crossing-none {no crossing fails} -body {
    measure::crossing {0 1} {0 1} 0.5 fall
} -returnCodes error -match glob -result {no fall crossing*}

test crossing-direction {an unknown direction fails} -body {
    measure::crossing {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test count-rises {rises counted within the interval} -body {
    list [measure::count_crossings $ramp_t $triangle 0.5 rise 0 4] \
         [measure::count_crossings $ramp_t $triangle 0.5 rise 1 4] \
         [measure::count_crossings $ramp_t $triangle 0.5 fall 0 4]
} -result {2 1 2}

test value-at {linear interpolation} -body {
    near [measure::value_at {0 2} {1 3} 0.5] 1.5
} -result 1

test value-outside {a time outside the run fails} -body {
    measure::value_at {0 2} {1 3} 3
} -returnCodes error -match glob -result {*outside the run*}

test held-change {later value less earlier, signed} -body {
    list [near [measure::held_change {0 1 2} {0.5 0.4 0.2} 0 2] -0.3] \
         [near [measure::held_change {0 1 2} {0.2 0.4 0.5} 0.5 2] 0.2]
} -result {1 1}

test held-change-backwards {a reading that ends before it starts fails} -body {
    measure::held_change {0 1 2} {0.5 0.4 0.2} 2 0
} -returnCodes error -match glob -result {*not after its start*}

test held-change-outside {a reading past the run fails} -body {
    measure::held_change {0 1 2} {0.5 0.4 0.2} 1 3
} -returnCodes error -match glob -result {*outside the run*}

test extremes-order {largest and smallest, whichever comes first} -body {
    list [measure::extremes {0 1 2 3 4} {0 0.3 -0.1 0 0} 0 4] \
         [measure::extremes {0 1 2 3 4} {0 -0.1 0.3 0 0} 0 4]
} -result {{0.3 -0.1} {0.3 -0.1}}

test extremes-ends {interpolated ends count} -body {
    measure::extremes {0 2} {0 2} 0.5 1.5
} -result {1.5 0.5}

test peak-time {largest sample and its time, whichever comes first} -body {
    list [measure::peak {0 1 2 3 4} {0 0.3 0.1 0.2 0} 0 4] \
         [measure::peak {0 1 2 3 4} {0 0.2 0.1 0.3 0} 0 4]
} -result {{0.3 1} {0.3 3}}

test peak-window {samples outside the window are left out} -body {
    measure::peak {0 1 2 3 4} {0 0.3 0.1 0.2 0.9} 2 3
} -result {0.2 3}

test peak-empty {a window with no sample fails} -body {
    measure::peak {0 1 2} {0 1 2} 1.2 1.8
} -returnCodes error -match glob -result {no sample between*}

test settled-last-outside {settling ends at the last sample outside the band} -body {
    set times  {0   1    2    3    4    5}
    set values {0   0.5  1.2  0.9  1.01 1.0}
    list [measure::settled $times $values 1.0 0.05 5] [measure::settled $times $values 1.0 0.25 5] \
         [measure::settled $times $values 1.0 0.05 2]
} -result {3 1 2}

test settled-from-below-and-above {an overshoot counts like an undershoot} -body {
    list [measure::settled {0 1 2} {1.1 1.0 1.0} 1.0 0.05 2] [measure::settled {0 1 2} {0.9 1.0 1.0} 1.0 0.05 2]
} -result {0 0}

test settled-outside {a time past the run fails} -body {
    measure::settled {0 1} {0 0} 0 0.1 3
} -returnCodes error -match glob -result {*outside the run*}

# A preamplifier output resting at 0.7 V drops to 0.2 V at 10 ns and
# climbs back 1 mV/ns, so it is within 4.5 mV from 505.5 ns on. An earlier
# dip before the overload must not count, and the band is taken around
# the rest level given, not the level at the start.
proc overload_output {} {
    set times {0 2 3 5}
    set values {0.7 0.6 0.7 0.7}
    for {set time 10} {$time <= 800} {incr time 5} {
        lappend times $time
        lappend values [expr {min(0.7, 0.2 + 1e-3 * ($time - 10))}]
    }
    return [list $times $values]
}

test recovery-known {back within the band at the last sample outside it} -body {
    lassign [overload_output] times values
    list [near [measure::recovery $times $values 0.7 5 800 4.5e-3] 500 1e-6] \
         [near [measure::recovery $times $values 0.7 5 800 0.095] 405 1e-6] \
         [near [measure::recovery $times $values 0.68 5 800 0.0225] 460 1e-6]
} -result {1 1 1}

test recovery-overshoot {an output above its rest level is not back either} -body {
    set times  {0   1   2   3   4   5}
    set values {0.7 0.9 0.8 0.71 0.7 0.7}
    measure::recovery $times $values 0.7 0 5 0.02
} -result 2

test recovery-never-left {an output that stays in the band recovers at once} -body {
    measure::recovery {0 1 2} {0.7 0.701 0.7} 0.7 0 2 5e-3
} -result 0

test recovery-late {an output still outside the band at the end fails} -body {
    lassign [overload_output] times values
    measure::recovery $times $values 0.7 5 400 5e-3
} -returnCodes error -match glob -result {not back within*}

test recovery-outside {an interval past the run fails} -body {
    measure::recovery {0 1 2} {0.7 0.7 0.7} 0.7 0 3 5e-3
} -returnCodes error -match glob -result {*outside the run*}

test average-ramp {a ramp averages to its middle, not its end} -body {
    list [near [measure::average {0 1 2} {0 1 2} 0 2] 1.0] \
         [near [measure::average {0 1 2} {2 2 2} 0.5 1.5] 2.0]
} -result {1 1}

test average-empty {an empty interval fails} -body {
    measure::average {0 1} {0 1} 1 1
} -returnCodes error -match glob -result {empty averaging*}

# ---------------------------------------------------------------- figures
set charges {1 2 4 6 8 10 12.5}
set straight [lmap q $charges {expr {0.25 + 0.04 * $q}}]

test fit-line {slope and intercept of an exact line} -body {
    lassign [measure::line_fit $charges $straight] slope intercept
    list [near $slope 0.04] [near $intercept 0.25]
} -result {1 1}

test fit-short {two points are too few} -body {
    measure::line_fit {1 2} {1 2}
} -returnCodes error -match glob -result {*three or more*}

test inl-straight {an exact line has no INL} -body {
    near [measure::inl_percent $charges $straight 0.5] 0.0
} -result 1

test inl-bump-sign {a 5 mV bump reads the same up or down} -body {
    set up [lreplace $straight 3 3 [expr {[lindex $straight 3] + 0.005}]]
    set down [lreplace $straight 3 3 [expr {[lindex $straight 3] - 0.005}]]
    list [near [measure::inl_percent $charges $up 0.5] 0.856713 1e-5] \
         [near [measure::inl_percent $charges $down 0.5] 0.856713 1e-5]
} -result {1 1}

test inl-worst-both-orders {the larger of two unequal errors wins in either order} -body {
    set first [lreplace $straight 1 1 [expr {[lindex $straight 1] + 0.003}]]
    set first [lreplace $first 5 5 [expr {[lindex $first 5] - 0.006}]]
    set second [lreplace $straight 1 1 [expr {[lindex $straight 1] - 0.006}]]
    set second [lreplace $second 5 5 [expr {[lindex $second 5] + 0.003}]]
    list [near [measure::inl_percent $charges $first 0.5] 0.863928 1e-5] \
         [near [measure::inl_percent $charges $second 0.5] 0.825451 1e-5]
} -result {1 1}

test inl-full-scale {full scale must be positive} -body {
    measure::inl_percent $charges $straight 0
} -returnCodes error -match glob -result {full scale*}

test gain-pedestal {gain and pedestal from 1 and 3 p.e., in either order} -body {
    lassign [measure::gain_pedestal 1 0.29 3 0.37] gain pedestal
    lassign [measure::gain_pedestal 3 0.37 1 0.29] gain2 pedestal2
    list [near $gain 0.04] [near $pedestal 0.25] [near $gain2 0.04] [near $pedestal2 0.25]
} -result {1 1 1 1}

test gain-sign {a falling output is no gain} -body {
    measure::gain_pedestal 1 0.37 3 0.29
} -returnCodes error -match glob -result {*not positive*}

test gain-same-charge {two equal charges fail} -body {
    measure::gain_pedestal 3 0.3 3 0.37
} -returnCodes error -match glob -result {*differ in charge*}

test pileup-both-orders {a high or low train reads as the same error} -body {
    list [near [measure::pileup_error 0.374 0.370 0.04] 0.1] \
         [near [measure::pileup_error 0.370 0.374 0.04] 0.1] \
         [near [measure::pileup_error 0.378 0.370 0.04] 0.2]
} -result {1 1 1}

test worst-error-both-orders {the larger of two unequal errors wins in either order} -body {
    list [near [measure::worst_error {0.301 0.300 0.2955 0.2985}] 0.003] \
         [near [measure::worst_error {0.2955 0.2985 0.301 0.300}] 0.003]
} -result {1 1}

test worst-error-sign {an error below the reference counts like one above} -body {
    list [near [measure::worst_error {0.298 0.300}] 0.002] [near [measure::worst_error {0.302 0.300}] 0.002]
} -result {1 1}

test worst-error-pairs {a value without its reference fails} -body {
    list [catch {measure::worst_error {0.3 0.3 0.2}}] [catch {measure::worst_error {}}]
} -result {1 1}

# ---------------------------------------------------------------- events
# A channel event drawn by hand: pulse at 40 ns, trigger at 45 ns, hold
# edge at 349.5 ns, valid at 549.5 ns, all moved later by delay. The shaper
# rises 40 mV from 0.25 V and the hold node 42 mV from 0.26 V, so the peak
# error is +2 mV and the held output 0.3 V.
proc synthetic_event {{delay 0}} {
    set times [list 0 {*}[lmap time {40e-9 50e-9 150e-9 349e-9 350e-9 351e-9 549e-9 550e-9 560e-9 600e-9} {
        expr {$time + $delay}
    }]]
    set supply {1.8    1.8    1.8    1.8    1.8    1.8    1.8    1.8    1.8    1.8    1.8}
    set trig   {0      0      1.8    1.8    0      0      0      0      0      0      0}
    set charge {1.8    1.8    1.8    1.8    1.8    0      0      0      0      0      0}
    set valid  {0      0      0      0      0      0      0      0      1.8    1.8    1.8}
    set shaper {0.25   0.25   0.27   0.29   0.25   0.25   0.25   0.25   0.25   0.25   0.25}
    set node   {0.26   0.26   0.28   0.302  0.302  0.302  0.302  0.302  0.302  0.302  0.302}
    set out    {0.25   0.25   0.25   0.25   0.25   0.25   0.25   0.3    0.3    0.3    0.3}
    return [dict create time $times v(vdd_dc) $supply v(trig) $trig v(xdut.charge) $charge \
        v(valid) $valid v(xdut.sh) $shaper v(xdut.hold) $node v(out) $out]
}

test event-edges {trigger, hold and valid edges of a drawn event} -body {
    set event [measure::event [synthetic_event] 40e-9]
    list [near [dict get $event trigger] 45e-9 1e-12] \
         [near [dict get $event hold_edge] 349.5e-9 1e-12] \
         [near [dict get $event valid_edge] 549.5e-9 1e-12] \
         [near [dict get $event held] 0.3 1e-9] \
         [near [dict get $event peak_error] 0.002 1e-9] \
         [near [dict get $event peak_gap] 0.012 1e-9]
} -result {1 1 1 1 1 1}

test event-no-trigger {an event with no trigger fails} -body {
    measure::event [synthetic_event] 200e-9
} -returnCodes error -match glob -result {no rise crossing*}

# ---------------------------------------------------------------- bench post
# Writes a channel run as the deck would: a drawn 1 p.e. event at 220 ns
# whose HOLD ends at 3029.5 ns and RESET at 3189.5 ns, then a drawn 3 p.e.
# event at 3.4 us. The sequencer's unknown flag rises at unknown_at if one
# is given.
proc write_events {directory held_1pe held_3pe {unknown_at ""}} {
    set names {time v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.xseq.unknown)}
    set rows {}
    foreach delay {180e-9 3.36e-6} held [list $held_1pe $held_3pe] {
        set waves [synthetic_event $delay]
        set count [llength [dict get $waves time]]
        for {set i [expr {$delay == 180e-9 ? 0 : 1}]} {$i < $count} {incr i} {
            set row {}
            foreach name $names {
                switch -- $name {
                    v(xdut.clear)        { lappend row 0 }
                    v(xdut.xseq.unknown) { lappend row 0 }
                    v(out)               { lappend row [expr {$i >= 7 ? $held : 0.25}] }
                    default              { lappend row [lindex [dict get $waves $name] $i] }
                }
            }
            lappend rows $row
        }
        if {$delay == 180e-9} {
            foreach {time clear} {3029e-9 0 3030e-9 1.8 3189e-9 1.8 3190e-9 0} {
                lappend rows [list $time 1.8 0 0 $clear 0 0.25 0.302 $held 0]
            }
        }
    }
    if {$unknown_at ne ""} {
        set rows [lmap row $rows {
            if {[lindex $row 0] >= $unknown_at} { lset row 9 1.8 }
            set row
        }]
    }
    set file [open [file join $directory ch_events.dat] w]
    puts $file [join $names " "]
    foreach row $rows {
        puts $file [join $row " "]
    }
    close $file
    set file [open [file join $directory settings.txt] w]
    puts $file "pulse_1pe 220e-9\npulse_3pe 3.4e-6"
    close $file
}

proc run_post {bench directory} {
    set ::env(SIGNOFF_DIR) $directory
    catch {exec tclsh $::post $bench 2>@1} output options
    return [list [dict get $options -code] $output]
}

test post-channel {gain, pedestal and sequence timing from two drawn events} -setup {
    set directory [makeDirectory post_channel]
    write_events $directory 0.29 0.37
} -body {
    lassign [run_post channel $directory] code output
    list $code [regexp {gain_mv_pe = 40\n} $output] [regexp {pedestal_mv = 250\n} $output] \
        [regexp {peak_error_1pe_mv = 2\n} $output] [regexp {hold_delay_ns = 304.5\n} $output] \
        [regexp {valid_delay_ns = 200\n} $output] [regexp {hold_length_ns = 2500\n} $output] \
        [regexp {reset_length_ns = 160$} $output]
} -cleanup {
    removeDirectory post_channel
} -result {0 1 1 1 1 1 1 1}

test post-channel-swapped {a 3 p.e. event held lower than 1 p.e. gives no gain} -setup {
    set directory [makeDirectory post_swapped]
    write_events $directory 0.37 0.29
} -body {
    lindex [run_post channel $directory] 0
} -cleanup {
    removeDirectory post_swapped
} -result 1

test post-unknown-logic {a sequencer output once unknown fails the run} -setup {
    set directory [makeDirectory post_unknown]
    write_events $directory 0.29 0.37 3.5e-6
} -body {
    lassign [run_post channel $directory] code output
    list $code [string match {*unknown at 3.5*} $output]
} -cleanup {
    removeDirectory post_unknown
} -result {1 1}

test first-unknown {the flag's first rise, or nothing} -body {
    set waves [dict create time {0 1e-9 2e-9 3e-9} v(vdd_dc) {1.8 1.8 1.8 1.8} \
        v(xdut.xseq.unknown) {0 0 1.8 1.8}]
    set clean [dict create time {0 1e-9} v(vdd_dc) {1.8 1.8} v(xdut.xseq.unknown) {0 0}]
    list [measure::first_unknown $waves] [measure::first_unknown $clean]
} -result {2e-9 {}}

test first-unknown-missing {a run without the flag fails} -body {
    measure::first_unknown [dict create time {0 1e-9} v(vdd_dc) {1.8 1.8}]
} -returnCodes error -match glob -result {no vector*}

# One event of the power bench drawn by hand: pulse at 200 ns, hold edge
# at 500 ns, RESET from 3000 ns to 3160 ns. Over the event the channel
# draws 2 mA from 1.8 V and the sequencer 0.5 mA of it. Before the pulse
# and after RESET both draw more, which the averages must leave out.
proc write_power {directory {sequencer_sign 1}} {
    set file [open [file join $directory pw_3pe.dat] w]
    puts $file "time v(vdd_dc) i(vsupply) i(v.xdut.xseq.vgates) v(trig) v(xdut.charge) v(xdut.clear) v(valid)"
    foreach row {
        {0         1.8 -4e-3 1.5e-3 0   1.8 1.8 0}
        {199e-9    1.8 -4e-3 1.5e-3 0   1.8 0   0}
        {200e-9    1.8 -2e-3 0.5e-3 0   1.8 0   0}
        {240e-9    1.8 -2e-3 0.5e-3 0   1.8 0   0}
        {250e-9    1.8 -2e-3 0.5e-3 1.8 1.8 0   0}
        {499e-9    1.8 -2e-3 0.5e-3 1.8 1.8 0   0}
        {501e-9    1.8 -2e-3 0.5e-3 1.8 0   0   0}
        {2999e-9   1.8 -2e-3 0.5e-3 0   0   0   1.8}
        {3001e-9   1.8 -2e-3 0.5e-3 0   1.8 1.8 0}
        {3159e-9   1.8 -2e-3 0.5e-3 0   1.8 1.8 0}
        {3161e-9   1.8 -2e-3 0.5e-3 0   1.8 0   0}
        {3162e-9   1.8 -3e-3 1.5e-3 0   1.8 0   0}
        {3300e-9   1.8 -3e-3 1.5e-3 0   1.8 0   0}
    } {
        lset row 3 [expr {$sequencer_sign * [lindex $row 3]}]
        puts $file [join $row " "]
    }
    close $file
    set file [open [file join $directory settings.txt] w]
    puts $file "pulse_3pe 200e-9"
    close $file
}

test post-power {power over the event, HOLD and RESET lengths of a drawn event} -setup {
    set directory [makeDirectory post_power]
    write_power $directory
} -body {
    lassign [run_post power $directory] code output
    list $code [regexp {power_mw = 3.6\n} $output] [regexp {sequencer_power_mw = 0.9\n} $output] \
        [regexp {hold_length_ns = 2500\n} $output] [regexp {reset_length_ns = 160$} $output]
} -cleanup {
    removeDirectory post_power
} -result {0 1 1 1 1}

test post-power-sign {a sequencer current of the wrong sign fails} -setup {
    set directory [makeDirectory post_power_sign]
    write_power $directory -1
} -body {
    lassign [run_post power $directory] code output
    list $code [string match {*wrong sign*} $output]
} -cleanup {
    removeDirectory post_power_sign
} -result {1 1}

# The gate-level channel runs: the drawn event at 220 ns, once holding
# 1 p.e. and once 3 p.e., each in a file of its own with the supply
# currents. The channel draws 3 mA and the sequencer 0.5 mA from the
# pulse on in the 1 p.e. run and 1 mA in the 3 p.e. run, both more before
# the pulse.
proc write_gate_events {directory held_1pe held_3pe} {
    set names {time v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) i(vsupply) i(v.xdut.xseq.vgates)}
    foreach run {1pe 3pe} held [list $held_1pe $held_3pe] sequencer {0.5e-3 1e-3} {
        set waves [synthetic_event 180e-9]
        set file [open [file join $directory cg_$run.dat] w]
        puts $file [join $names " "]
        set count [llength [dict get $waves time]]
        for {set i 0} {$i < $count} {incr i} {
            set early [expr {$i == 0}]
            set row {}
            foreach name $names {
                switch -- $name {
                    v(xdut.clear)         { lappend row 0 }
                    v(out)                { lappend row [expr {$i >= 7 ? $held : 0.25}] }
                    i(vsupply)            { lappend row [expr {$early ? -4e-3 : -3e-3}] }
                    i(v.xdut.xseq.vgates) { lappend row [expr {$early ? 2e-3 : $sequencer}] }
                    default               { lappend row [lindex [dict get $waves $name] $i] }
                }
            }
            puts $file [join $row " "]
        }
        close $file
    }
    set file [open [file join $directory settings.txt] w]
    puts $file "pulse_1pe 220e-9\npulse_3pe 220e-9"
    close $file
}

test post-channel-gates {figures of the gate-level channel run} -setup {
    set directory [makeDirectory post_gates]
    write_gate_events $directory 0.29 0.37
} -body {
    lassign [run_post channel_gates $directory] code output
    list $code [regexp {\ngain_mv_pe = 40\n} $output] [regexp {pedestal_mv = 250\n} $output] \
        [regexp {held_1pe_mv = 290\n} $output] [regexp {held_3pe_mv = 370\n} $output] \
        [regexp {peak_error_1pe_mv = 2\n} $output] [regexp {\nhold_delay_ns = 304.5\n} $output] \
        [regexp {\nvalid_delay_ns = 200\n} $output] [regexp {sequencer_power_mw = 1.35$} $output]
} -cleanup {
    removeDirectory post_gates
} -result {0 1 1 1 1 1 1 1 1}

test post-channel-gates-swapped {a 3 p.e. event held lower than 1 p.e. gives no gain} -setup {
    set directory [makeDirectory post_gates_swapped]
    write_gate_events $directory 0.37 0.29
} -body {
    lindex [run_post channel_gates $directory] 0
} -cleanup {
    removeDirectory post_gates_swapped
} -result 1

test post-channel-gates-missing {a run without the probe current fails} -setup {
    set directory [makeDirectory post_gates_missing]
    write_events $directory 0.29 0.37
    file copy [file join $directory ch_events.dat] [file join $directory cg_1pe.dat]
    file rename [file join $directory ch_events.dat] [file join $directory cg_3pe.dat]
} -body {
    lassign [run_post channel_gates $directory] code output
    list $code [string match {*no vector i(vsupply)*} $output]
} -cleanup {
    removeDirectory post_gates_missing
} -result {1 1}

test post-channel-gates-one-run {a missing 3 p.e. run fails} -setup {
    set directory [makeDirectory post_gates_one]
    write_gate_events $directory 0.29 0.37
    file delete [file join $directory cg_3pe.dat]
} -body {
    lassign [run_post channel_gates $directory] code output
    list $code [string match {*cg_3pe.dat is missing*} $output]
} -cleanup {
    removeDirectory post_gates_one
} -result {1 1}

# An overload run drawn by hand at the deck's pulse times. Each level
# changes in a step, written as two rows 1 ps apart so that crossings fall
# on the step. A 1 p.e. event triggers 150 ns after its pulse and its
# hold node ends gap above the shaper's 40 mV peak. An overload releases
# trig after its release time and brings the preamplifier from 0.2 V back
# to its 0.7 V rest at its return time. Entries of settings replace the
# drawn levels and times.
proc write_overload {directory {settings {}}} {
    array set level {
        gap_lone_255 1.0e-3  gap_after_10x_255 2.5e-3  held_lone_255 0.290   held_after_100x_255 0.2912
        gap_lone_30  0.5e-3  gap_after_10x_30  1.0e-3  held_lone_30  0.291   held_after_100x_30  0.2906
        gap_after_100x_255 1.0e-3  gap_after_100x_30 0.5e-3  gap_release -0.3e-3
        held_after_10x_255 0.2935  held_after_10x_30 0.2925
        release_10x_255 1.2e-6  release_10x_30 1.4e-6  release_10x_release 1.3e-6
        release_100x_255 1.9e-6 release_100x_30 1.7e-6
        return_100x_255 3.0e-6  return_100x_30 3.5e-6  return_10x_release 3.2e-6
        return_10x_255 1.9e-6   return_10x_30 1.9e-6
        hidden "" reset_early ""
    }
    array set level $settings
    set pulses {
        lone_255 0.22e-6  10x_255 3.45e-6  after_10x_255 5.45e-6  100x_255 8.65e-6  after_100x_255 13.65e-6
        lone_30 16.85e-6  10x_30 17.85e-6  after_10x_30 19.85e-6  100x_30 20.85e-6  after_100x_30 25.85e-6
        10x_release 26.85e-6
    }
    set steps {}
    foreach {name pulse} $pulses {
        if {[string match *x_* $name] && ![string match after_* $name]} {
            lappend steps [expr {$pulse + 5e-9}] trig 1.8 [expr {$pulse + 10e-9}] csa 0.2 \
                [expr {$pulse + 50e-9}] sh 1.2 [expr {$pulse + $level(release_$name)}] trig 0 \
                [expr {$pulse + $level(release_$name)}] sh 0.25
            if {[info exists level(return_$name)]} {
                set back [expr {$pulse + $level(return_$name)}]
                lappend steps [expr {$back - 1e-9}] csa 0.69 $back csa 0.7
            }
            continue
        }
        set code [lindex [split $name _] end]
        lappend events $name $pulse $code
    }
    set fired [expr {26.85e-6 + $level(release_10x_release) + 20e-9}]
    lappend steps $fired release 1
    lappend events release $fired 30
    set level(gap_release_30) $level(gap_release)
    set level(held_release_30) 0.291
    foreach {name pulse code} $events {
        set key [expr {$name eq "release" ? "release_30" : $name}]
        set trigger [expr {$pulse + 150e-9}]
        set hold_edge [expr {$trigger + $code * 10e-9 + 4.5e-9}]
        set end [expr {$hold_edge + ($name eq $level(reset_early) ? 203e-9 : 250e-9)}]
        if {$name ne $level(hidden)} {
            lappend steps $trigger trig 1.8 [expr {$pulse + 400e-9}] trig 0
        }
        lappend steps [expr {$pulse + 200e-9}] sh 0.29 [expr {$pulse + 400e-9}] sh 0.25 \
            [expr {$pulse + 200e-9}] hold [expr {0.29 + $level(gap_$key)}] \
            $hold_edge charge 0 [expr {$hold_edge + 100e-9}] out $level(held_$key) \
            [expr {$hold_edge + 200e-9}] valid 1.8 \
            $end charge 1.8 $end valid 0 $end out 0.25 $end hold 0.25 $end clear 1.8 \
            [expr {$end + 160e-9}] clear 0
    }
    set columns {time vdd trig charge clear valid sh hold out unknown release csa}
    array set now {vdd 1.8 trig 0 charge 1.8 clear 0 valid 0 sh 0.25 hold 0.25 out 0.25 unknown 0 release 0 csa 0.7}
    set at {}
    foreach {time column value} $steps {
        dict lappend at $time $column $value
    }
    set rows {}
    set row_of {{time} {
        upvar now now columns columns
        return [list $time {*}[lmap column [lrange $columns 1 end] { set now($column) }]]
    }}
    lappend rows [apply $row_of 0]
    foreach time [lsort -real [dict keys $at]] {
        lappend rows [apply $row_of [expr {$time - 1e-12}]]
        array set now [dict get $at $time]
        lappend rows [apply $row_of $time]
    }
    lappend rows [apply $row_of 31.45e-6]
    set file [open [file join $directory ov_events.dat] w]
    puts $file "time v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.sh) v(xdut.hold) v(out) v(xdut.xseq.unknown) v(release_step) v(xdut.csa_out)"
    foreach row $rows {
        puts $file [join $row " "]
    }
    close $file
    set file [open [file join $directory settings.txt] w]
    foreach {name pulse} $pulses {
        puts $file "pulse_$name $pulse"
    }
    puts $file "release_from 26.95e-6"
    close $file
}

test post-overload {overload figures of a drawn run} -setup {
    set directory [makeDirectory post_overload]
    write_overload $directory
} -body {
    lassign [run_post overload $directory] code output
    list $code [regexp {overload_10x_error_mv = 1.5\n} $output] [regexp {overload_100x_error_mv = 1.2\n} $output] \
        [regexp {overload_release_error_mv = 0.8\n} $output] [regexp {overload_10x_shift_255_mv = 3.5\n} $output] \
        [regexp {overload_release_pulse_delay_ns = 20\n} $output] \
        [regexp {overload_10x_trig_release_ns = 1400\n} $output] \
        [regexp {overload_100x_trig_release_ns = 1900\n} $output] \
        [regexp {overload_100x_preamp_return_ns = 3500\n} $output] \
        [regexp {overload_10x_preamp_return_ns = 3200$} $output] \
        [regexp {event_after_10x_255_hold_delay_ns = 2554.5\n} $output]
} -cleanup {
    removeDirectory post_overload
} -result {0 1 1 1 1 1 1 1 1 1 1}

test post-overload-swapped {the worse code wins whichever it is} -setup {
    set directory [makeDirectory post_overload_swapped]
    write_overload $directory {gap_after_10x_255 1.5e-3 gap_after_10x_30 2.0e-3
        held_after_100x_255 0.2904 held_after_100x_30 0.2922
        return_100x_255 3.6e-6 return_100x_30 3.1e-6 release_100x_255 1.6e-6}
} -body {
    lassign [run_post overload $directory] code output
    list $code [regexp {overload_10x_error_mv = 1.5\n} $output] [regexp {overload_100x_error_mv = 1.2\n} $output] \
        [regexp {overload_100x_preamp_return_ns = 3600\n} $output] \
        [regexp {overload_100x_trig_release_ns = 1700\n} $output]
} -cleanup {
    removeDirectory post_overload_swapped
} -result {0 1 1 1 1}

test post-overload-no-window {a 1 p.e. pulse that opens no window fails} -setup {
    set directory [makeDirectory post_overload_hidden]
    write_overload $directory {hidden after_10x_30}
} -body {
    lassign [run_post overload $directory] code output
    list $code [string match {*opened no window*} $output]
} -cleanup {
    removeDirectory post_overload_hidden
} -result {1 1}

test post-overload-unread {an event ended before its held value is read fails} -setup {
    set directory [makeDirectory post_overload_unread]
    write_overload $directory {reset_early after_100x_255}
} -body {
    lassign [run_post overload $directory] code output
    list $code [string match {*ended before it was read*} $output]
} -cleanup {
    removeDirectory post_overload_unread
} -result {1 1}

test post-overload-not-back {a preamplifier not back by the next pulse fails} -setup {
    set directory [makeDirectory post_overload_late]
    write_overload $directory {return_100x_30 5.5e-6}
} -body {
    lassign [run_post overload $directory] code output
    list $code [string match {*not back within*} $output]
} -cleanup {
    removeDirectory post_overload_late
} -result {1 1}

test post-overload-garbled {a run without the preamplifier output fails} -setup {
    set directory [makeDirectory post_overload_garbled]
    write_overload $directory
    set path [file join $directory ov_events.dat]
    set file [open $path r]
    set text [read $file]
    close $file
    set file [open $path w]
    puts -nonewline $file [string map {v(xdut.csa_out) v(xdut.csa)} $text]
    close $file
} -body {
    lassign [run_post overload $directory] code output
    list $code [string match {*no vector v(xdut.csa_out)*} $output]
} -cleanup {
    removeDirectory post_overload_garbled
} -result {1 1}

test post-missing {a missing waveform fails the post script} -setup {
    set directory [makeDirectory post_missing]
    write_events $directory 0.29 0.37
    file delete [file join $directory ch_events.dat]
} -body {
    lassign [run_post channel $directory] code output
    list $code [string match {*ch_events.dat is missing*} $output]
} -cleanup {
    removeDirectory post_missing
} -result {1 1}

test post-unknown {an unknown bench fails} -body {
    lindex [run_post nokit [pwd]] 0
} -result 1

test post-settings-garbled {an unreadable settings line fails} -setup {
    set directory [makeDirectory post_settings]
    write_events $directory 0.29 0.37
    file copy -force [file join $cases settings_garbled.txt] [file join $directory settings.txt]
} -body {
    lassign [run_post channel $directory] code output
    list $code [string match {*unreadable line*} $output]
} -cleanup {
    removeDirectory post_settings
} -result {1 1}

# ---------------------------------------------------------------- noise contributors
# Known case: total 1 mV rms; xa.xm1 0.6 mV (36 %), xb.xr1 body 0.3 and
# head 0.4 mV (25 %), xa.xm2 0.45 mV (20.25 %), xb.xr2 0.1 mV (1 %).
proc ranked_names {ranking} {
    lmap entry $ranking { lindex $entry 0 }
}

test noise-known {largest first, in percent of the output power} -body {
    set ranking [measure::noise_contributors [file join $cases noise_summary.txt] 3]
    list [ranked_names $ranking] \
        [near [lindex $ranking 0 1] 36.0 1e-9] [near [lindex $ranking 1 1] 25.0 1e-9] \
        [near [lindex $ranking 2 1] 20.25 1e-9]
} -result {{xa.xm1 xb.xr1 xa.xm2} 1 1 1}

test noise-reversed {the same ranking from lines in the reverse order} -body {
    ranked_names [measure::noise_contributors [file join $cases noise_summary_reversed.txt] 4]
} -result {xa.xm1 xb.xr1 xa.xm2 xb.xr2}

test noise-missing {a missing summary fails} -body {
    measure::noise_contributors [file join $cases no_such_summary.txt] 5
} -returnCodes error -match glob -result {*missing*}

test noise-garbled {a value that is no number fails} -body {
    measure::noise_contributors [file join $cases noise_summary_garbled.txt] 5
} -returnCodes error -match glob -result {*holds no number*}

test noise-no-total {a summary without its total fails} -body {
    measure::noise_contributors [file join $cases noise_summary_no_total.txt] 5
} -returnCodes error -match glob -result {*has no total*}

cleanupTests
