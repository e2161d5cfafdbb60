#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# model.test   tests of the model bench's fits and readings
# ------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]

# ---------------------------------------------------------------- gain
test origin-gain-known {a chain of 40 mV per p.e. gives 40 mV per p.e.} -body {
    format %.6f [origin_gain {2 5 8 11} {0.08 0.2 0.32 0.44}]
} -result 0.040000

test origin-gain-weighted {the fit goes through the origin, not through an intercept} -body {
    format %.6f [origin_gain {1 3} {0.05 0.13}]
} -result 0.044000

test origin-gain-short {one pair is not a fit} -body {
    origin_gain {2} {0.08}
} -returnCodes error -match glob -result {a gain needs*}

test origin-gain-ragged {charges and rises must pair} -body {
    origin_gain {2 5 8} {0.08 0.2}
} -returnCodes error -match glob -result {a gain needs*}

# ---------------------------------------------------------------- tracking
test tracking-line-known {offset and slope from two heights, in either order} -body {
    list [lmap value [tracking_line 0.1 -0.0019 0.4 -0.0016] {format %.6f $value}] \
         [lmap value [tracking_line 0.4 -0.0016 0.1 -0.0019] {format %.6f $value}]
} -result {{-0.002000 0.001000} {-0.002000 0.001000}}

test tracking-line-sign {an error falling with height gives a negative slope} -body {
    format %.4f [lindex [tracking_line 0.1 0.001 0.3 0.0] 1]
} -result -0.0050

test tracking-line-same-height {two equal heights give no line} -body {
    tracking_line 0.1 0.001 0.1 0.002
} -returnCodes error -match glob -result {*two different heights}

# ---------------------------------------------------------------- agreement
test agreement-worst {the largest difference, wherever it lies and of either sign} -body {
    list [format %.4f [agreement {0.29 0.37 0.49 0.754} {0.29 0.371 0.49 0.749}]] \
         [format %.4f [agreement {0.284 0.37 0.49 0.75} {0.29 0.371 0.49 0.749}]]
} -result {0.0050 0.0060}

test agreement-count {a missing held value fails} -body {
    agreement {0.29 0.37 0.49} {0.29 0.371 0.49 0.749}
} -returnCodes error -match glob -result {the model gave 3 held values*}

test agreement-empty {no held value fails} -body {
    agreement {} {}
} -returnCodes error -match glob -result {the model gave 0*}

# ---------------------------------------------------------------- model output
test model-held-known {held values in event order} -body {
    model_held "trigger = 1795\nheld_1 = 0.2907\nheld_2 = 0.3714\nevents = 2\n" 2
} -result {0.2907 0.3714}

test model-held-missing {a missing event fails} -body {
    model_held "held_1 = 0.2907\nevents = 1\n" 2
} -returnCodes error -match glob -result {the run printed no held_2}

test model-held-garbled {a value that is not a number fails} -body {
    model_held "held_1 = 0.29x\nheld_2 = 0.37\nevents = 2\n" 2
} -returnCodes error -match glob -result {the run printed no held_1}

test model-held-extra {a run that read more events than it was given fails} -body {
    model_held "held_1 = 0.29\nheld_2 = 0.37\nevents = 3\n" 2
} -returnCodes error -match glob -result {the model read 3 events, not 2}

# ---------------------------------------------------------------- pulse rises
test pulse-rises-known {rise above the level before the pulse and time of its peak} -body {
    set waves [dict create time {0 1e-7 2e-7 3e-7 4e-7 5e-7} v(so) {0.25 0.25 0.30 0.33 0.29 0.26}]
    lmap value [lindex [pulse_rises $waves {1.01e-7}] 0] {format %.4f $value}
} -result 0.0800

test pulse-rises-peaking {the peaking time counts from the pulse} -body {
    set waves [dict create time {0 1e-7 2e-7 3e-7 4e-7 5e-7} v(so) {0.25 0.25 0.30 0.33 0.29 0.26}]
    lmap value [lindex [pulse_rises $waves {1.01e-7}] 1] {format %.3g $value}
} -result 1.99e-07

test mean-empty {the mean of nothing fails} -body {
    mean {}
} -returnCodes error -result {mean of no values}

cleanupTests
