#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# powerup.tcl   channel start-up against its operating point
# ------------------------------------------------------------------------
# Usage: tclsh scripts/powerup.tcl, as a sign-off command bench. The
# ramp lasts POWERUP_RAMP seconds, 1 us unless that is set.

source [file join [file dirname [file normalize [info script]]] command.tcl]

# Two simulations are needed, because the co-simulated logic can be
# loaded only once a process: the operating point of the channel held in
# RESET, and the ramp itself with the logic acting.
proc operating_value {text name} {
    if {[catch {printed_value $text $name}]} {
        error "operating point gave no $name"
    }
    return [printed_value $text $name]
}

proc main {} {
    require_environment
    set ::run_dir $::env(SIGNOFF_DIR)
    set root [pwd]
    set ramp [expr {[info exists ::env(POWERUP_RAMP)] ? $::env(POWERUP_RAMP) : 1e-6}]

    # ------------------------------------------------------------ timing
    # rst_n is held 10 us past the ramp: the preamplifier's bias node takes
    # 4.5 us at ss_cold, and vcm 4 us more through the filters' start-up
    # path, which opens 70 ns after rst_n rises. Two 1 p.e. events
    # follow, 1.5 us apart.
    set release  [expr {$ramp + 10e-6}]
    set scan_end [expr {$release - 0.5e-6}]
    set first    [expr {$release + 1e-6}]
    set second   [expr {$first + 1.5e-6}]
    set stop     [expr {$second + 0.75e-6}]

    # ------------------------------------------------------------ operating point
    set nodes {csa_out xdut.csa_out baseline xdut.sh pedestal out}
    set control {.control op}
    foreach {name node} $nodes {
        lappend control "let $name = v($node)" "echo \"$name = \$&$name\""
    }
    lappend control .endc
    set text [simulate op [write_deck op {bench/fixture.spice bench/sequencer_reset.spice} $control]]
    foreach {name node} $nodes {
        set operating($name) [operating_value $text $name]
    }

    # ------------------------------------------------------------ ramp
    set saved {v(vdd_dc) v(trig) v(xdut.charge) v(xdut.clear) v(valid) v(xdut.csa_out)
        v(xdut.sh) v(xdut.hold) v(out) v(xdut.xseq.unknown)}
    set control [list ".save [join $saved]" .control \
        "set wr_singlescale" "set wr_vecnames" \
        "alterparam ramp_from = 0" "alterparam ramp_time = $ramp" \
        "alterparam rstoff = $release" "alterparam scan_end = $scan_end" \
        "alterparam code = 30" \
        "alterparam npe1 = 1" "alterparam t1 = $first" \
        "alterparam reset1 = [expr {$first + 0.8e-6}]" \
        "alterparam npe2 = 1" "alterparam t2 = $second" \
        reset "tran 0.5n $stop 0 0.5n" "wrdata [file join $::run_dir powerup.dat] [join $saved]" .endc]
    simulate ramp [write_deck ramp [list bench/fixture.spice [cosim_view $root]] $control]

    # ------------------------------------------------------------ figures
    set waves [load powerup]
    set times [measure::wave $waves time]
    set at [expr {$release - 10e-9}]
    foreach {name node} $nodes {
        set values [measure::wave $waves v($node)]
        set error [expr {[measure::value_at $times $values $at] - $operating($name)}]
        figure ${name}_operating_mv [expr {1e3 * $operating($name)}]
        figure ${name}_settle_mv    [expr {1e3 * abs($error)}]
        figure ${name}_settled_us   [expr {1e6 * [measure::settled $times $values $operating($name) 5e-3 $at]}]
    }
    set lone [measure::event $waves $second]
    set start [measure::event $waves $first]
    event_timing first $start
    event_timing lone $lone
    figure first_event_error_mv [expr {1e3 * abs([dict get $start held] - [dict get $lone held])}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "powerup.tcl: $message"
        exit 1
    }
}
