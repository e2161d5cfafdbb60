# ------------------------------------------------------------------------
# peakdet.tcl   Magic layout of the gated peak detector
# ------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/peakdet.tcl

if {[info exists env(PEAKDET_GDS)]} {
    set gds_path $env(PEAKDET_GDS)
} else {
    set gds_path build/layout/peakdet.gds
}

# ================================================================ sizes
# One line a schematic device. w is the device's total width, drawn as
# fingers of w/fingers, and m copies are drawn as separate units. Pairs
# drawn as one chain take their two halves' sizes from here too.

#         instance  kind  w      l      fingers  m
set sizes {
    XMnb    n       6      1      1        1
    XMnm    n       6      1      1        1
    XMpb    p       8      1      1        1
    XMpc    p       8      1      1        1
    XMcb    n       1      2      1        1
    XMpt    p       8      1      1        4
    XMp1    pl      16     0.5    4        1
    XMp2    pl      16     0.5    4        1
    XMf1    n       24     1      4        1
    XMf2    n       24     1      4        1
    XMc1    n       4      0.5    2        1
    XMc2    n       4      0.5    2        1
    XMm1    p       8      0.5    4        1
    XMm2    p       8      0.5    4        1
    XMpr    p       8      1      1        1
    XMnr    nl      2      0.5    1        1
    XMcs    nl      2      0.5    1        1
    XMpd    pl      16     0.75   4        1
    XMch    pl      16     0.75   4        1
    XMfg    nl      4      0.5    1        1
    XMfs    n       1.5    1      1        1
    XMsn    n       0.42   0.15   1        1
    XMsp    p       0.84   0.15   1        1
    XMsw    p       6      0.35   1        1
    XMsd    p       4      0.35   1        1
    XMqa    n       0.42   0.5    1        1
    XMqc    p       0.42   0.5    1        1
    XMan    n       0.42   0.15   1        1
    XMap    p       0.84   0.15   1        1
    XMsa    n       2      0.5    1        1
    XMsb    n       2      0.5    1        1
    XMwk    n       6      1      1        1
    XMsc    n       1      0.5    1        1
    XMst    n       6      1      1        3
    XRl     res     0.35   44     2        1
    XRcs    res     0.35   5.5    1        1
    XRnr    res     0.35   5.5    1        1
    XCh     mim     22     22     1        4
}

foreach {name kind w l fingers copies} $sizes {
    set size($name) [list $kind $w $l $fingers $copies]
}

# ================================================================ drawing helpers

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc draw_via {kind x y half} {
    box values [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] \
        [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
    units internal
    sky130::${kind}_draw
    units microns
}

proc via1 {x y} {draw_via via1 $x $y 0.13}
proc via2 {x y} {draw_via via2 $x $y 0.14}
proc via3 {x y} {draw_via via3 $x $y 0.16}
proc via4 {x y size} {draw_via via4 $x $y [expr {$size / 2.0}]}

# Tap strip along a row: contact, local interconnect and metal1.
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion [expr {$x1 - 0.2}] [expr {$y - 0.205}] [expr {$x2 + 0.2}] [expr {$y + 0.205}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.145}] [expr {$x2 + 0.06}] [expr {$y + 0.145}]
}

drc off
snap internal
load peakdet
units microns

# ================================================================ kit device cells
# Each size is drawn once by the kit's generator into its own cell, as one
# finger. Fingers placed at the generator's own pitch (l + 0.29 um) share
# their diffusion columns exactly as a multi-finger device does. The gate
# centre and the gate contact's offset are read back.

set device_types {
    n   {sky130_fd_pr__nfet_01v8     nfet}
    nl  {sky130_fd_pr__nfet_01v8_lvt nfetlvt}
    p   {sky130_fd_pr__pfet_01v8     pfet}
    pl  {sky130_fd_pr__pfet_01v8_lvt pfetlvt}
}

proc device_cell {kind w l side} {
    global device_types device_origin
    set name [string map {. p} "peakdet_${kind}_w${w}_l${l}_$side"]
    if {[info exists device_origin($name)]} {
        return $name
    }
    lassign [dict get $device_types $kind] generator gate_layer
    set top [expr {$side eq "up"}]
    set params [dict merge [sky130::${generator}_defaults] \
        [list w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]]]
    cellname create $name
    pushstack $name
    units internal
    sky130::${generator}_draw $params
    units microns
    box values -100 -100 100 100
    select area $gate_layer
    lassign [select bbox] x1 y1 x2 y2
    select clear
    box values -100 -100 100 100
    select area pc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    popstack
    set cy [expr {($y1 + $y2) / 2.0}]
    set device_origin($name) [list [expr {($x1 + $x2) / 2.0}] $cy [expr {($py1 + $py2) / 2.0 - $cy}]]
    return $name
}

proc place {cell inst cx cy {rotation 0}} {
    global device_origin
    lassign $device_origin($cell) ox oy
    box values 0 0 0 0
    if {$rotation} {
        getcell $cell $rotation child 0 0 parent [grid $cx] [grid $cy]
    } else {
        getcell $cell child 0 0 parent [grid [expr {$cx - $ox}]] [grid [expr {$cy - $oy}]]
    }
    identify $inst
    select clear
}

proc generated_cell {name generator params} {
    global device_origin
    if {![info exists device_origin($name)]} {
        cellname create $name
        pushstack $name
        units internal
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
        units microns
        popstack
        set device_origin($name) {0 0 0}
    }
    return $name
}

# ================================================================ units
# A unit is one diffusion: a list of fingers {gate left right} with the
# kind, finger width and length, and the side its gates face (down or up).
# Source and drain columns leave on the other side.
#   dev NAME GATE COLUMNS     one device; COLUMNS is {left right} for one
#                             finger or {outer middle} for two
#   pair A B SOURCE           dummy-A-B-B-A-dummy, each letter two fingers
#                             with their drain between; the dummies have
#                             every terminal on SOURCE
#   diode NAME NET            kit antenna diode, tied to the gate side

proc finger_width {name} {
    global size
    lassign $size($name) kind w l fingers
    return [list $kind [expr {$w / double($fingers)}] $l $fingers]
}

proc expand_unit {spec side} {
    global size terminal_net
    set kind_word [lindex $spec 0]
    switch $kind_word {
        dev {
            lassign $spec - name gate columns
            lassign [finger_width $name] kind w l fingers
            set copies [lindex $size($name) 4]
            set units {}
            for {set copy 1} {$copy <= $copies} {incr copy} {
                set inst [expr {$copies > 1 ? "$name.$copy" : $name}]
                if {$fingers == 1} {
                    set list [list [list $gate {*}$columns]]
                } else {
                    lassign $columns outer middle
                    set list [list [list $gate $outer $middle] [list $gate $middle $outer]]
                }
                lappend units [dict create inst $inst kind $kind w $w l $l side $side fingers $list]
            }
            return $units
        }
        pair {
            lassign $spec - a b source
            lassign [finger_width $a] kind w l
            lassign [finger_width $b] kind_b w_b l_b
            if {$kind ne $kind_b || $w != $w_b || $l != $l_b} {
                error "pair $a $b differs in size"
            }
            set gate_a [dict get $terminal_net $a gate]
            set gate_b [dict get $terminal_net $b gate]
            set drain_a [dict get $terminal_net $a drain]
            set drain_b [dict get $terminal_net $b drain]
            set list [list [list $source $source $source]]
            foreach {gate drain} [list $gate_a $drain_a $gate_b $drain_b $gate_b $drain_b $gate_a $drain_a] {
                lappend list [list $gate $source $drain] [list $gate $drain $source]
            }
            lappend list [list $source $source $source]
            return [list [dict create inst "$a$b" kind $kind w $w l $l side $side fingers $list]]
        }
        diode {
            lassign $spec - name net
            return [list [dict create inst $name kind diode w 0.45 l 0.45 side $side net $net fingers {}]]
        }
    }
}

# Pair halves, named by terminal, for the chains.
set terminal_net {
    XMp1 {gate in   drain f1}
    XMp2 {gate fb   drain f2}
    XMf1 {gate ib   drain f1}
    XMf2 {gate ib   drain f2}
    XMm1 {gate m1   drain m1}
    XMm2 {gate m1   drain na}
    XMpd {gate nc   drain nc}
    XMch {gate nc   drain nw}
}

# ================================================================ floorplan
# Rows bottom to top. Each row lists its units left to right and two track
# stacks, below and above the devices, bottom to top. N2's upper stack is
# also P1's lower one, so the amplifier's output drains (XMc2 below, XMm2
# above) meet on one short na track with XMcs's gate and XRl's head. hold
# and fb tracks sit behind a vss track from every switching track.

set rows {
    N0 {type n gates down taps {below} units {
            {dev XMsc clear {hold nsc}}
            {diode XDclear clear}
            {dev XMsa arm {hold nsa}}
            {dev XMsb armb {nw nsa}}
            {dev XMan arm {armb vss}}
            {diode XDarm arm}
            {dev XMsn charge {chb vgw}}
            {diode XDcharge charge}
        }
        below {clear charge armb arm}
        above {armb chb vgw nw nsa nsc vss hold}}
    N1 {type n gates down taps {below} units {
            {dev XMfg hold {vdd vgw}}
            {dev XMfs ib {vss vgw}}
            {dev XMnb ib {ib vss}}
            {dev XMnm ib {vss vbp}}
            {dev XMcb vcn {vcn vss}}
            {dev XMwk ib {vss nsa}}
            {dev XMst ib {vss nsc}}
            {pair XMf1 XMf2 vss}
        }
        below {hold vss vcn ib}
        above {vss vgw vdd vbp vcn ib nsa nsc f1 f2}}
    N2 {type n gates down taps {below} align XMqa units {
            {dev XMc1 vcn {f1 m1}}
            {dev XMc2 vcn {f2 na}}
            {dev XMqa chb {vss na}}
            {dev XMcs na {nc ncs} up}
            {dev XMnr nr {nr nrs} up}
        }
        below {chb vcn nc nr ncs nrs}
        above {f1 f2 vss m1 nr na}}
    P1 {type p gates up taps {above} units {
            {dev XMpr vbp {nr vdd}}
            {pair XMpd XMch vdd}
            {dev XMqc charge {nc vdd}}
            {pair XMm1 XMm2 vdd}
        }
        below {na nc m1 nr nw vdd}
        above {m1 vdd nc vbp charge}}
    P2 {type p gates down taps {below above} units {
            {pair XMp1 XMp2 tail}
            {dev XMpt vbp {vdd tail}}
            {dev XMpb vbp {vbp vdd}}
            {dev XMpc vbp {vdd vcn}}
            {dev XMsw chb {hold nw}}
            {dev XMsd charge {hold hold}}
            {dev XMsp charge {chb vdd}}
            {dev XMap arm {armb vdd}}
        }
        below {charge arm chb vss fb vbp in tail}
        above {tail f1 f2 vdd vcn vbp nw chb armb vss hold}}
}

# Vertical metal3 lanes. The quiet ones sit between the hold capacitor and
# the rows, hold between two vss lanes, and the switching ones on the far
# side of the rows. Ports are labelled on their lanes.
set ports       {vdd vss in hold fb charge arm clear ib}
set left_lanes  {vss hold vss.b fb in ib vbp vcn f1 f2 vdd}
set right_lanes {nsa nsc nw vgw chb armb arm charge clear}
set lane_pitch  1.2
set track_pitch 0.83
set unit_gap    1.0
set row_gap     1.2

proc lane_net {lane} {return [lindex [split $lane .] 0]}

# ---------------------------------------------------------------- hold capacitor
# Four units in a 2 x 2 array on one metal3 sheet (vss), metal5 across the
# four top plates. A narrow metal4 edge on vss gives the outer sides of the
# array the same neighbour as the inner ones.
set cap_pitch_x 25.0
set cap_pitch_y 23.5
set cap_cell [generated_cell peakdet_ch sky130_fd_pr__cap_mim_m3_1 \
    [list w [lindex $size(XCh) 1] l [lindex $size(XCh) 2]]]
set cap_x0 13.0
set cap_x_end [expr {$cap_x0 + $cap_pitch_x + 13.5}]

set x [expr {$cap_x_end + 1.5}]
foreach lane $left_lanes {
    set lane_x($lane) $x
    set x [expr {$x + $lane_pitch}]
}
set row_x0 [expr {$x + 1.0}]

# ---------------------------------------------------------------- unit placement
set placed {}
foreach {row_name row} $rows {
    set side [expr {[dict get $row gates] eq "down" ? "down" : "up"}]
    set units {}
    foreach spec [dict get $row units] {
        set unit_side $side
        if {[lindex $spec 0] eq "dev" && [llength $spec] > 4} {
            set unit_side [lindex $spec 4]
        }
        lappend units {*}[expand_unit $spec $unit_side]
    }
    set cursor $row_x0
    set row_units {}
    foreach unit $units {
        if {[dict get $unit kind] eq "diode"} {
            set half 0.735
        } else {
            set pitch [expr {[dict get $unit l] + 0.29}]
            set half [expr {[llength [dict get $unit fingers]] * $pitch / 2.0 + 0.145}]
        }
        dict set unit cx [expr {$cursor + $half}]
        dict set unit half $half
        lappend row_units $unit
        set cursor [expr {$cursor + 2 * $half + $unit_gap}]
    }
    set row_units_of($row_name) $row_units
}

# Align P1's mirror over N2's clamp so that the na drains face each other.
proc unit_x {row inst} {
    global row_units_of
    foreach unit $row_units_of($row) {
        if {[dict get $unit inst] eq $inst} {return [dict get $unit cx]}
    }
    error "no unit $inst in $row"
}
proc shift_row {row dx} {
    global row_units_of
    set row_units_of($row) [lmap unit $row_units_of($row) {dict set unit cx [expr {[dict get $unit cx] + $dx}]}]
}
set shift [expr {[unit_x N2 XMqa] - [unit_x P1 XMm1XMm2]}]
if {$shift > 0} {shift_row P1 $shift} else {shift_row N2 [expr {-$shift}]}

foreach row_name {N0 N1 N2 P1 P2} {
    set last [lindex $row_units_of($row_name) end]
    set row_end($row_name) [expr {[dict get $last cx] + [dict get $last half]}]
}

# Resistors right of N2 and P1, then the switching lanes.
set res_x0 [expr {max($row_end(N2), $row_end(P1)) + 2.5}]
set l_rl [expr {[lindex $size(XRl) 2] / [lindex $size(XRl) 3]}]
set l_rs [lindex $size(XRcs) 2]
set res_x_end [expr {$res_x0 + $l_rl + 5.5}]
set row_x1 [expr {max($res_x_end, max($row_end(N0), $row_end(N1), $row_end(P2)))}]
set x [expr {$row_x1 + 1.5}]
foreach lane $right_lanes {
    set lane_x($lane) $x
    set x [expr {$x + $lane_pitch}]
}
set cell_x_end $x

foreach lane [concat $left_lanes $right_lanes] {
    set lane_lo($lane) 1e9
    set lane_hi($lane) -1e9
    set lane_of([lane_net $lane]) $lane
}

proc lane_via {lane y} {
    global lane_x lane_lo lane_hi
    via2 $lane_x($lane) $y
    if {$y < $lane_lo($lane)} {set lane_lo($lane) $y}
    if {$y > $lane_hi($lane)} {set lane_hi($lane) $y}
}

# ---------------------------------------------------------------- vertical positions
proc stack_positions {var nets start} {
    global track_pitch
    upvar 1 $var y
    set at $start
    foreach net $nets {
        set y($net) $at
        set at [expr {$at + $track_pitch}]
    }
    return [expr {$at - $track_pitch}]
}

proc row_wmax {row_name} {
    global row_units_of
    set wmax 0.42
    foreach unit $row_units_of($row_name) {
        if {[dict get $unit w] > $wmax} {set wmax [dict get $unit w]}
    }
    return $wmax
}

set base 0.0
foreach {row_name row} $rows {
    set wmax [row_wmax $row_name]
    array unset lower_y
    set lower_top [stack_positions lower_y [dict get $row below] [expr {$base + ("below" in [dict get $row taps] ? 1.3 : 0.5)}]]
    set center [expr {$lower_top + 1.0 + $wmax / 2.0}]
    array unset upper_y
    set top [stack_positions upper_y [dict get $row above] [expr {$center + $wmax / 2.0 + 1.0}]]
    set upper_top($row_name) $top
    set row_center($row_name) $center
    set row_lower($row_name) [array get lower_y]
    set row_upper($row_name) [array get upper_y]
    set row_base($row_name) $base
    set tap_y($row_name) {}
    if {"below" in [dict get $row taps]} {lappend tap_y($row_name) [expr {$base + 0.4}]}
    if {"above" in [dict get $row taps]} {
        lappend tap_y($row_name) [expr {$top + 0.9}]
        set top [expr {$top + 0.9}]
    }
    set row_top($row_name) [expr {$top + 0.5}]
    set base [expr {$top + 0.5 + $row_gap}]
}
set cell_y_end $base

# ================================================================ devices and stubs
# Every terminal drops a metal1 stub to its track and a via1 there.

proc track_point {net y x} {
    global track_x
    lappend track_x($net,$y) $x
}

foreach {row_name row} $rows {
    array unset lower_y
    array unset upper_y
    array set lower_y $row_lower($row_name)
    array set upper_y $row_upper($row_name)
    set cy $row_center($row_name)
    foreach unit $row_units_of($row_name) {
        set kind [dict get $unit kind]
        set side [dict get $unit side]
        set gate_y [expr {$side eq "down" ? "lower_y" : "upper_y"}]
        set column_y [expr {$side eq "down" ? "upper_y" : "lower_y"}]
        set cx [dict get $unit cx]

        if {$kind eq "diode"} {
            set cell [generated_cell peakdet_diode sky130_fd_pr__diode_pw2nd_05v5 {}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [grid $cx] [grid $cy]
            identify [dict get $unit inst]
            select clear
            set net [dict get $unit net]
            set y [set ${gate_y}($net)]
            rect m1 [expr {$cx - 0.13}] $cy [expr {$cx + 0.13}] $y
            via1 $cx $y
            track_point $net $y $cx
            continue
        }

        set w [dict get $unit w]
        set l [dict get $unit l]
        set pitch [expr {$l + 0.29}]
        set fingers [dict get $unit fingers]
        set count [llength $fingers]
        set cell [device_cell $kind $w $l $side]
        set pad_offset [lindex $device_origin($cell) 2]
        set x0 [expr {$cx - ($count - 1) * $pitch / 2.0}]
        set previous_gate ""
        set index 0
        foreach finger $fingers {
            lassign $finger gate left right
            set gx [expr {$x0 + $index * $pitch}]
            place $cell "[dict get $unit inst].$index" $gx $cy
            set pad_y [expr {$cy + $pad_offset}]
            set y [set ${gate_y}($gate)]
            if {$gate eq $previous_gate} {
                # fingers of one gate share one stub
                rect m1 [expr {$gx - $pitch}] [expr {$pad_y - 0.085}] $gx [expr {$pad_y + 0.085}]
            } else {
                rect m1 [expr {$gx - 0.085}] $pad_y [expr {$gx + 0.085}] $y
                via1 $gx $y
                track_point $gate $y $gx
            }
            set previous_gate $gate
            foreach {net x} [list $left [expr {$gx - $pitch / 2.0}] $right [expr {$gx + $pitch / 2.0}]] {
                set key "[grid $x],[grid $cy]"
                if {[info exists done($key)]} continue
                set done($key) 1
                set y [set ${column_y}($net)]
                set edge [expr {$side eq "down" ? $cy + $w / 2.0 - 0.1 : $cy - $w / 2.0 + 0.1}]
                rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
                via1 $x $y
                track_point $net $y $x
            }
            incr index
        }
    }
}

# ================================================================ resistors
# The kit's 0.35 um bars turned so that their heads face the rows. XRl is
# two 22 um bars joined at the far end, its na and nr heads on the two
# channel tracks. XRcs and XRnr are one bar each in a second ring, on
# N2's lower ncs and nrs tracks, their far heads on the ring (vss).

proc resistor {name inst bars length head_y1 head_y2 x_left} {
    global track_pitch
    set cell [generated_cell $name sky130_fd_pr__res_high_po_0p35 \
        [list w 0.35 l $length nx $bars viagb 100 viagt 100]]
    set res_y [expr {($head_y1 + $head_y2) / 2.0}]
    set ring [expr {$length / 2.0 + 2.73}]
    set res_x [expr {$x_left + $ring}]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [grid $res_x] [grid $res_y]
    identify $inst
    select clear
    return [list $res_x $res_y [expr {$length / 2.0 + 1.0}] $ring]
}

array set channel_y $row_upper(N2)
array set n2_lower_y $row_lower(N2)

lassign [resistor peakdet_rl XRl 2 $l_rl $channel_y(na) $channel_y(nr) $res_x0] res_x res_y head ring
set left [expr {$res_x - $head}]
set right [expr {$res_x + $head}]
rect m1 [expr {$right - 0.15}] $channel_y(na) [expr {$right + 0.15}] $channel_y(nr)
foreach net {na nr} {
    via1 $left $channel_y($net)
    track_point $net $channel_y($net) $left
}

lassign [resistor peakdet_rs XRcs 2 $l_rs $n2_lower_y(ncs) $n2_lower_y(nrs) $res_x0] res_x res_y head ring
set left [expr {$res_x - $head}]
set right [expr {$res_x + $head}]
foreach net {ncs nrs} {
    via1 $left $n2_lower_y($net)
    track_point $net $n2_lower_y($net) $left
    rect m1 $right [expr {$n2_lower_y($net) - 0.15}] [expr {$res_x + $ring - 0.1}] [expr {$n2_lower_y($net) + 0.15}]
}

# ================================================================ tracks
# A track runs between its outermost vias, and on to its lane. Nets with no
# lane that sit in two stacks of a row join there through a metal3 riser at
# their first column.

set riser_nets {m1 nc nr na tail}
foreach key [lsort [array names track_x]] {
    lassign [split $key ,] net y
    if {$net in $riser_nets} {lappend riser_y($net) $y}
}
foreach net $riser_nets {
    set ys [lsort -real -unique $riser_y($net)]
    set riser_x($net) [lindex [lsort -real $track_x($net,[lindex $ys 0])] 0]
    foreach y $ys {
        lappend track_x($net,$y) $riser_x($net)
        via2 $riser_x($net) $y
    }
    set x $riser_x($net)
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

foreach key [array names track_x] {
    lassign [split $key ,] net y
    set xs $track_x($key)
    if {[info exists lane_of($net)]} {
        set lane $lane_of($net)
        lappend xs $lane_x($lane)
        lane_via $lane $y
        if {$net eq "vss"} {
            lappend xs $lane_x(vss.b)
            lane_via vss.b $y
        }
    }
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.19}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.19}]
}

# Shields: vss tracks listed in a stack with no device on them span the row.
foreach {row_name row} $rows {
    foreach {stack_name stack} [list lower $row_lower($row_name) upper $row_upper($row_name)] {
        foreach {net y} $stack {
            if {$net eq "vss" && ![info exists track_x(vss,$y)]} {
                set track_x(vss,$y) {}
                rect m2 [expr {$lane_x(vss) - 0.2}] [expr {$y - 0.19}] [expr {$row_end($row_name) + 0.2}] [expr {$y + 0.19}]
                lane_via vss $y
                lane_via vss.b $y
            }
        }
    }
}

# ================================================================ taps and wells
foreach {row_name row} $rows {
    set kind [expr {[dict get $row type] eq "n" ? "p" : "n"}]
    set rail [expr {$kind eq "p" ? "vss" : "vdd"}]
    set first [lindex $row_units_of($row_name) 0]
    set x1 [expr {[dict get $first cx] - [dict get $first half]}]
    foreach y $tap_y($row_name) {
        tap_strip $kind [expr {$x1 - 0.5}] [expr {$row_end($row_name) + 0.5}] $y
        rect m1 [expr {$lane_x($rail) - 0.2}] [expr {$y - 0.145}] [expr {$x1 - 0.5}] [expr {$y + 0.145}]
        via1 $lane_x($rail) $y
        lane_via $rail $y
        if {$rail eq "vss"} {
            via1 $lane_x(vss.b) $y
            lane_via vss.b $y
        }
    }
}

# One nwell over both PMOS rows, from P1's diffusion up to P2's top tap.
set p1_bottom [expr {$row_center(P1) - [row_wmax P1] / 2.0 - 0.6}]
set p1_first [lindex $row_units_of(P1) 0]
set p1_x1 [expr {[dict get $p1_first cx] - [dict get $p1_first half] - 1.2}]
rect nwell $p1_x1 $p1_bottom [expr {$row_end(P1) + 1.2}] [expr {$row_top(P1) + 0.2}]
rect nwell [expr {$row_x0 - 1.2}] [expr {$row_top(P1) - 0.2}] [expr {$row_end(P2) + 1.2}] [expr {$row_top(P2) + 0.2}]

# ================================================================ hold capacitor
set cap_y0 [expr {$cell_y_end / 2.0 - $cap_pitch_y / 2.0}]
set unit 1
set cap_centres {}
foreach j {0 1} {
    foreach i {0 1} {
        set cx [expr {$cap_x0 + $i * $cap_pitch_x}]
        set cy [expr {$cap_y0 + $j * $cap_pitch_y}]
        box values 0 0 0 0
        getcell $cap_cell child 0 0 parent [grid $cx] [grid $cy]
        identify XCh$unit
        select clear
        incr unit
        via4 [expr {$cx - 0.73}] $cy 4.0
        lappend cap_centres [list $cx $cy]
    }
}
set sheet_x1 [expr {$cap_x0 - 14.5}]
set sheet_y1 [expr {$cap_y0 - 14.0}]
set sheet_x2 [expr {$lane_x(vss) + 0.2}]
set sheet_y2 [expr {$cap_y0 + $cap_pitch_y + 14.0}]
rect m3 $sheet_x1 $sheet_y1 $sheet_x2 $sheet_y2

# narrow edge, 1.5 um out from the top plates
set edge_x1 [expr {$cap_x0 - 11.535 - 1.5}]
set edge_x2 [expr {$cap_x0 + $cap_pitch_x + 11.91 + 1.5}]
set edge_y1 [expr {$cap_y0 - 11.2 - 1.5}]
set edge_y2 [expr {$cap_y0 + $cap_pitch_y + 11.2 + 1.5}]
set edge_w 0.6
rect m4 [expr {$edge_x1 - $edge_w}] [expr {$edge_y1 - $edge_w}] $edge_x1 [expr {$edge_y2 + $edge_w}]
rect m4 $edge_x2 [expr {$edge_y1 - $edge_w}] [expr {$edge_x2 + $edge_w}] [expr {$edge_y2 + $edge_w}]
rect m4 $edge_x1 [expr {$edge_y1 - $edge_w}] $edge_x2 $edge_y1
rect m4 $edge_x1 $edge_y2 $edge_x2 [expr {$edge_y2 + $edge_w}]
foreach y [list $edge_y1 $edge_y2] {
    set yc [expr {$y == $edge_y1 ? $y - $edge_w / 2.0 : $y + $edge_w / 2.0}]
    foreach x [list [expr {$edge_x1 + 2.0}] [expr {($edge_x1 + $edge_x2) / 2.0}] [expr {$edge_x2 - 2.0}]] {
        via3 $x $yc
    }
}

# top plates to the hold lane over metal5
set hold_y [expr {$cap_y0 + $cap_pitch_y / 2.0}]
rect m5 [expr {$cap_x0 - 3.0}] [expr {$cap_y0 - 3.0}] [expr {$cap_x0 + $cap_pitch_x + 1.6}] [expr {$cap_y0 + $cap_pitch_y + 3.0}]
rect m5 [expr {$cap_x0 + $cap_pitch_x}] [expr {$hold_y - 1.0}] [expr {$lane_x(hold) + 1.0}] [expr {$hold_y + 1.0}]
via4 $lane_x(hold) $hold_y 1.2
rect m4 [expr {$lane_x(hold) - 0.8}] [expr {$hold_y - 0.8}] [expr {$lane_x(hold) + 0.8}] [expr {$hold_y + 0.8}]
via3 $lane_x(hold) $hold_y
set lane_lo(hold) [expr {min($lane_lo(hold), $hold_y)}]
set lane_hi(hold) [expr {max($lane_hi(hold), $hold_y)}]

# ================================================================ lanes and ports
# Lanes end at their last via, so that no metal runs on past a gate's
# connection.
foreach lane [concat $left_lanes $right_lanes] {
    if {$lane_hi($lane) < $lane_lo($lane)} {
        error "lane $lane joins nothing"
    }
    set x $lane_x($lane)
    set y1 [expr {$lane_lo($lane) - 0.3}]
    set y2 [expr {$lane_hi($lane) + 0.3}]
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    if {$lane in $ports} {
        box values [grid [expr {$x - 0.2}]] [grid [expr {$y2 - 0.6}]] [grid [expr {$x + 0.2}]] [grid $y2]
        label $lane c metal3
    }
}

# ================================================================ output
select top cell
puts "peakdet bounding box [box values]"
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
