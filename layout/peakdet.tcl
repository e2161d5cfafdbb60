# ------------------------------------------------------------------------
# peakdet.tcl   Magic layout of the gated peak detector
# ------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/peakdet.tcl

if {[info exists env(PEAKDET_GDS)]} {
    set gds_path $env(PEAKDET_GDS)
} else {
    set gds_path build/layout/peakdet.gds
}

drc off
snap internal
load peakdet
units microns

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
proc draw_via {kind} {
    units internal
    sky130::${kind}_draw
    units microns
}

proc via1 {x y} {
    box values [grid [expr {$x - 0.13}]] [grid [expr {$y - 0.13}]] \
        [grid [expr {$x + 0.13}]] [grid [expr {$y + 0.13}]]
    draw_via via1
}

proc via2 {x y} {
    box values [grid [expr {$x - 0.14}]] [grid [expr {$y - 0.14}]] \
        [grid [expr {$x + 0.14}]] [grid [expr {$y + 0.14}]]
    draw_via via2
}

proc via3 {x y} {
    box values [grid [expr {$x - 0.16}]] [grid [expr {$y - 0.16}]] \
        [grid [expr {$x + 0.16}]] [grid [expr {$y + 0.16}]]
    draw_via via3
}

proc via4 {x y size} {
    set half [expr {$size / 2.0}]
    box values [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] \
        [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
    draw_via via4
}

# Metal2 track at y through every x given.
proc track {y args} {
    set xs [lsort -real $args]
    rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.13}]
}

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

# ================================================================ kit device generators
# Each size is drawn once by the kit's generator into its own cell. The
# gate centre and the height of the gate contacts below it are read back,
# so that instances are placed by their gate.

set device_types {
    n   {sky130_fd_pr__nfet_01v8     nfet}
    nl  {sky130_fd_pr__nfet_01v8_lvt nfetlvt}
    p   {sky130_fd_pr__pfet_01v8     pfet}
    pl  {sky130_fd_pr__pfet_01v8_lvt pfetlvt}
}

proc device_cell {kind w l nf} {
    global device_types device_origin
    set name [string map {. p} "peakdet_${kind}_w${w}_l${l}_f${nf}"]
    if {[info exists device_origin($name)]} {
        return $name
    }
    lassign [dict get $device_types $kind] generator gate_layer
    set params [dict merge [sky130::${generator}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 0 botc 1]]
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

proc place {cell inst cx cy} {
    global device_origin
    lassign $device_origin($cell) ox oy
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid [expr {$cx - $ox}]] [grid [expr {$cy - $oy}]]
    identify $inst
    select clear
}

# ================================================================ floorplan
# Rows of units, bottom to top. A unit is
#   {instance kind w l gate left right ?fingers?}
# and the left and right columns are its two diffusion terminals. A unit of
# two fingers shares its right column between them, and its outer columns
# are both left. Units named D* are dummies with every terminal on the
# row's rail. XMn2 and XMp2 share their na drains this way, and P2 is
# shifted so that XMp2 sits over XMn2 and one short riser joins them.

set rows {
    N1 {rail vss tap p units {
        {DMs1  n 0.5 0.5 vss vss vss}
        {XMsa  n 0.5 0.5 arm hold nsa}
        {XMsb  n 0.5 0.5 armb nw nsa}
        {DMs2  n 0.5 0.5 vss vss vss}
        {XMsc  n 1 0.5 clear hold nsc}
        {XMst1 n 2 1 ib nsc vss}
        {XMst2 n 2 1 ib nsc vss}
        {XMst3 n 2 1 ib nsc vss}
        {XMwk  n 2 1 ib nsa vss}
        {XMnb  n 2 1 ib ib vss}
        {XMnm  n 2 1 ib vbp vss}
        {XMan  n 0.42 0.15 arm armb vss}
        {XMsn  n 0.42 0.15 charge chb vss}
    }}
    N2 {rail vss tap p units {
        {DMm1  nl 6 1 vss vss vss}
        {XMn1a nl 6 1 nd nd vss}
        {XMn2  nl 6 1 nd vss na 2}
        {XMn1b nl 6 1 nd nd vss}
        {DMm2  nl 6 1 vss vss vss}
        {XMcs  nl 2 0.5 na nc vss}
        {XMnr  nl 2 0.5 nr nr vss}
    }}
    RL {}
    P2 {rail vdd tap n align XMp2 units {
        {DMi1  pl 8 0.5 vdd vdd vdd}
        {XMp1a pl 8 0.5 in nd tail}
        {XMp2  pl 8 0.5 fb tail na 2}
        {XMp1b pl 8 0.5 in nd tail}
        {DMi2  pl 8 0.5 vdd vdd vdd}
    }}
    P1 {rail vdd tap n units {
        {XMpd1 p 8 0.5 nc nc vdd}
        {XMpd2 p 8 0.5 nc nc vdd}
        {XMch1 p 8 0.5 nc nw vdd}
        {XMch2 p 8 0.5 nc nw vdd}
        {DMw1  p 2 0.35 vdd vdd vdd}
        {XMsw  p 2 0.35 chb hold nw}
        {DMw2  p 2 0.35 vdd vdd vdd}
        {XMsp  p 0.84 0.15 charge chb vdd}
        {XMap  p 0.84 0.15 arm armb vdd}
        {XMpb  p 8 1 vbp vbp vdd}
        {XMpt1 p 8 1 vbp tail vdd}
        {XMpt2 p 8 1 vbp tail vdd}
        {XMpt3 p 8 1 vbp tail vdd}
        {XMpt4 p 8 1 vbp tail vdd}
        {XMpr  p 8 1 vbp nr vdd}
    }}
}

# Vertical metal3 lanes on the left carry every net shared between rows,
# the resistor and the hold capacitor. Ports are labelled on them. The
# gate of XMcs (na) has no lane: its capacitance sets the loop's second
# pole with the 80 kOhm load, so it takes a short riser over XMn2 instead.
set ports {vdd vss in hold fb charge arm clear ib}
set lanes [concat $ports {vbp tail nd nr chb armb nc nw}]
set lane_pitch 1.2
set index 0
foreach net $lanes {
    set lane_x($net) [expr {1.0 + $index * $lane_pitch}]
    incr index
}
foreach net [concat $lanes na] {
    set lane_lo($net) 1e9
    set lane_hi($net) -1e9
}
set row_x0 [expr {1.0 + $index * $lane_pitch + 0.8}]

proc lane_via {net y} {
    global lane_x lane_lo lane_hi
    via2 $lane_x($net) $y
    if {$y < $lane_lo($net)} {set lane_lo($net) $y}
    if {$y > $lane_hi($net)} {set lane_hi($net) $y}
}

set track_pitch 0.8
set unit_gap 1.0
set row_gap 1.5
set row_base 0.0
set row_x1 $row_x0

# Tracks in a stack, na nearest the units and one pitch clear of the next
# track. Returns the last position.
proc track_stack {positions nets start direction} {
    global track_pitch
    upvar 1 $positions y
    set ordered [lsort -command {apply {{a b} {expr {($b eq "na") - ($a eq "na")}}}} $nets]
    if {$direction < 0} {set ordered [lreverse $ordered]}
    set at $start
    set previous ""
    foreach net $ordered {
        if {$previous ne "" && ("na" in [list $net $previous])} {
            set at [expr {$at + $track_pitch}]
        }
        set y($net) $at
        set at [expr {$at + $track_pitch}]
        set previous $net
    }
    return [expr {$at - $track_pitch}]
}

# ================================================================ transistor rows
foreach {row_name row} $rows {
    # load resistor: XRl as four 22 um bars of the kit's 0.35 um resistor in
    # series, turned so that both ends face the lanes, its guard ring on vss,
    # and its na end just left of the riser
    if {$row_name eq "RL"} {
        set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
            {w 0.35 l 22 nx 4 viagb 100 viagt 100}]
        cellname create peakdet_rl
        pushstack peakdet_rl
        units internal
        sky130::sky130_fd_pr__res_high_po_0p35_draw $params
        units microns
        box values -100 -100 100 100
        select area psc
        lassign [select bbox] guard_x1 guard_y1 guard_x2 guard_y2
        select clear
        popstack

        set res_x [expr {$riser_x - 1.0 + 12.0}]
        set res_y [expr {$row_base + $guard_x2 + 0.5}]
        box values 0 0 0 0
        getcell peakdet_rl 90 child 0 0 parent [grid $res_x] [grid $res_y]
        identify XRl
        select clear

        # bars at 0.83 um pitch, heads 12 um either side of the centre
        set bars {}
        foreach offset {-1.245 -0.415 0.415 1.245} {
            lappend bars [expr {$res_y + $offset}]
        }
        set head 12.0
        set left [expr {$res_x - $head}]
        set right [expr {$res_x + $head}]
        rect m1 [expr {$right - 0.15}] [lindex $bars 0] [expr {$right + 0.15}] [lindex $bars 1]
        rect m1 [expr {$left - 0.15}] [lindex $bars 1] [expr {$left + 0.15}] [lindex $bars 2]
        rect m1 [expr {$right - 0.15}] [lindex $bars 2] [expr {$right + 0.15}] [lindex $bars 3]
        foreach {net y} [list na [lindex $bars 3] nr [lindex $bars 0]] {
            via1 $left $y
            track $y $lane_x($net) $left
            lane_via $net $y
        }
        set guard_x [expr {$res_x - $guard_y2 + 0.085}]
        via1 $guard_x $res_y
        track $res_y $lane_x(vss) $guard_x
        lane_via vss $res_y
        set row_base [expr {$res_y + $guard_x2 + 0.5 + $row_gap}]
        set row_x1 [expr {max($row_x1, $res_x + $guard_y2 + 0.5)}]
        continue
    }

    set rail [dict get $row rail]
    set units [dict get $row units]

    # nets on the tracks above (diffusion) and below (gates)
    set top_nets {}
    set bottom_nets {}
    set wmax 0
    foreach unit $units {
        lassign $unit inst kind w l gate left right
        foreach net [list $left $right] {
            if {$net ni $top_nets} {lappend top_nets $net}
        }
        if {$gate ni $bottom_nets} {lappend bottom_nets $gate}
        if {$w > $wmax} {set wmax $w}
    }

    # vertical positions
    set tap_ys [list [expr {$row_base + 0.4}]]
    set bottom_y0 [expr {$row_base + 1.4}]
    set bottom_top [track_stack bottom_y $bottom_nets $bottom_y0 -1]
    set center_y [expr {$bottom_top + 0.6 + 0.275 + $wmax / 2.0}]
    set top_y0 [expr {$center_y + $wmax / 2.0 + 0.7}]
    set top_top [track_stack top_y $top_nets $top_y0 1]
    if {[dict get $row tap] eq "n"} {
        lappend tap_ys [expr {$top_top + 0.9}]
        set row_top [expr {$top_top + 1.5}]
    } else {
        set row_top [expr {$top_top + 0.5}]
    }

    # units and their stubs
    array unset top_x
    array unset bottom_x
    set cursor $row_x0
    set placed {}
    foreach unit $units {
        lassign $unit inst kind w l gate left right fingers
        if {$fingers eq ""} {set fingers 1}
        set pitch [expr {$l + 0.29}]
        set half [expr {$fingers * $pitch / 2.0 + 0.145}]
        lappend placed [list $unit [expr {$cursor + $half}]]
        set cursor [expr {$cursor + 2 * $half + $unit_gap}]
    }
    if {[dict exists $row align]} {
        set name [dict get $row align]
        foreach item $placed {
            if {[lindex $item 0 0] eq $name} {set shift [expr {$riser_x - [lindex $item 1]}]}
        }
        set cursor [expr {$cursor + $shift}]
        set placed [lmap item $placed {list [lindex $item 0] [expr {[lindex $item 1] + $shift}]}]
    }
    foreach item $placed {
        lassign $item unit cx
        lassign $unit inst kind w l gate left right fingers
        if {$fingers eq ""} {set fingers 1}
        set pitch [expr {$l + 0.29}]
        set cell [device_cell $kind $w $l $fingers]
        place $cell $inst $cx $center_y
        if {$fingers == 1} {
            set columns [list $left [expr {$cx - $pitch / 2.0}] $right [expr {$cx + $pitch / 2.0}]]
            set gates [list $cx]
        } else {
            set columns [list $left [expr {$cx - $pitch}] $right $cx $left [expr {$cx + $pitch}]]
            set gates [list [expr {$cx - $pitch / 2.0}] [expr {$cx + $pitch / 2.0}]]
            if {$inst eq "XMn2"} {
                set riser_x $cx
                set lane_x(na) $cx
            }
        }
        foreach {net x} $columns {
            set y $top_y($net)
            rect m1 [expr {$x - 0.115}] [expr {$center_y + $w / 2.0 - 0.1}] [expr {$x + 0.115}] [expr {$y + 0.13}]
            via1 $x $y
            lappend top_x($net) $x
        }
        set pad_y [expr {$center_y + [lindex $device_origin($cell) 2]}]
        if {$fingers > 1} {
            rect m1 [lindex $gates 0] [expr {$pad_y - 0.115}] [lindex $gates end] [expr {$pad_y + 0.115}]
        }
        set y $bottom_y($gate)
        rect m1 [expr {$cx - 0.085}] [expr {$y - 0.13}] [expr {$cx + 0.085}] $pad_y
        via1 $cx $y
        lappend bottom_x($gate) $cx
    }
    set row_end [expr {$cursor - $unit_gap}]
    if {$row_end > $row_x1} {set row_x1 $row_end}

    # tracks, joined to their lanes
    foreach side {top bottom} {
        foreach net [set ${side}_nets] {
            set y [set ${side}_y($net)]
            set xs [set ${side}_x($net)]
            if {[info exists lane_x($net)]} {
                lappend xs $lane_x($net)
                lane_via $net $y
            }
            track $y {*}$xs
        }
    }

    # body taps, joined to the rail lane, on both sides of the PMOS rows
    # because their tracks put the top tap more than 15 um from the
    # lowest p-diffusion (LU.3)
    foreach tap_y $tap_ys {
        tap_strip [dict get $row tap] [expr {$row_x0 - 0.5}] [expr {$row_end + 0.5}] $tap_y
        rect m1 [expr {$lane_x($rail) - 0.2}] [expr {$tap_y - 0.145}] [expr {$row_x0 - 0.5}] [expr {$tap_y + 0.145}]
        via1 $lane_x($rail) $tap_y
        lane_via $rail $tap_y
    }

    set row_extent($row_name) [list $row_base $row_top $row_end]
    set row_base [expr {$row_top + $row_gap}]
}

# One nwell holds both PMOS rows and their taps.
lassign $row_extent(P2) p2_base p2_top p2_end
lassign $row_extent(P1) p1_base p1_top p1_end
rect nwell [expr {$row_x0 - 1.2}] [expr {$p2_base - 0.2}] [expr {$row_x1 + 1.2}] [expr {$p1_top + 0.2}]

# ================================================================ hold capacitor
# Four 22 um units in the middle of a 4 x 4 array. The twelve dummies round
# the edge have both plates on vss. One metal3 sheet is every bottom plate,
# and metal5 joins the four top plates.
set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 22 l 22}]
cellname create peakdet_ch
pushstack peakdet_ch
units internal
sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
units microns
popstack

set cap_pitch_x 25.0
set cap_pitch_y 23.5
set cap_x0 [expr {$row_x1 + 20.0}]
set cap_y0 11.5
set unit 1
foreach j {0 1 2 3} {
    foreach i {0 1 2 3} {
        set cx [expr {$cap_x0 + $i * $cap_pitch_x}]
        set cy [expr {$cap_y0 + $j * $cap_pitch_y}]
        set real [expr {$i in {1 2} && $j in {1 2}}]
        box values 0 0 0 0
        getcell peakdet_ch child 0 0 parent [grid $cx] [grid $cy]
        if {$real} {
            identify XCh$unit
            incr unit
            via4 [expr {$cx - 0.73}] $cy 4.0
        } else {
            identify DCh${i}${j}
            rect m4 [expr {$cx + 9.9}] [expr {$cy - 10.0}] [expr {$cx + 11.6}] [expr {$cy + 10.0}]
        }
        select clear
    }
}
set sheet_x1 [expr {$cap_x0 - 15.0}]
set sheet_y1 [expr {$cap_y0 - 11.4}]
set sheet_x2 [expr {$cap_x0 + 3 * $cap_pitch_x + 12.1}]
set sheet_y2 [expr {$cap_y0 + 3 * $cap_pitch_y + 11.4}]
rect m3 $sheet_x1 $sheet_y1 $sheet_x2 $sheet_y2

# top plates to the hold lane
set hold_y [expr {$cap_y0 + 1.5 * $cap_pitch_y}]
rect m5 [expr {$cap_x0 + $cap_pitch_x - 3.0}] [expr {$cap_y0 + $cap_pitch_y - 3.0}] \
    [expr {$cap_x0 + 2 * $cap_pitch_x + 1.6}] [expr {$cap_y0 + 2 * $cap_pitch_y + 3.0}]
rect m5 [expr {$lane_x(hold) - 1.0}] [expr {$hold_y - 1.0}] [expr {$cap_x0 + $cap_pitch_x}] [expr {$hold_y + 1.0}]
via4 $lane_x(hold) $hold_y 1.2
rect m4 [expr {$lane_x(hold) - 0.8}] [expr {$hold_y - 0.8}] [expr {$lane_x(hold) + 0.8}] [expr {$hold_y + 0.8}]
via3 $lane_x(hold) $hold_y
set lane_lo(hold) [expr {min($lane_lo(hold), $hold_y)}]
set lane_hi(hold) [expr {max($lane_hi(hold), $hold_y)}]

# bottom plates to the vss lane
set sheet_via_x [expr {$cap_x0 - 13.6}]
set vss_y [expr {$cap_y0 + 0.5 * $cap_pitch_y}]
rect m4 [expr {$lane_x(vss) - 0.3}] [expr {$vss_y - 0.6}] [expr {$sheet_via_x + 0.8}] [expr {$vss_y + 0.6}]
foreach dy {-0.3 0.3} {
    via3 $sheet_via_x [expr {$vss_y + $dy}]
}
via3 $lane_x(vss) $vss_y
set lane_lo(vss) [expr {min($lane_lo(vss), $vss_y)}]
set lane_hi(vss) [expr {max($lane_hi(vss), $vss_y)}]

# ================================================================ lanes and ports
foreach net $lanes {
    if {$lane_hi($net) < $lane_lo($net)} {
        error "lane $net joins nothing"
    }
    set x $lane_x($net)
    set y2 [expr {$net in $ports ? max($lane_hi($net), $p1_top) + 1.0 : $lane_hi($net) + 0.3}]
    rect m3 [expr {$x - 0.2}] [expr {$lane_lo($net) - 0.3}] [expr {$x + 0.2}] $y2
    if {$net in $ports} {
        box values [grid [expr {$x - 0.2}]] [grid [expr {$y2 - 0.6}]] [grid [expr {$x + 0.2}]] [grid $y2]
        label $net c metal3
    }
}

rect m3 [expr {$riser_x - 0.2}] [expr {$lane_lo(na) - 0.3}] [expr {$riser_x + 0.2}] [expr {$lane_hi(na) + 0.3}]

# ================================================================ output
select top cell
puts "peakdet bounding box [box values]"
file mkdir [file dirname $gds_path]
gds write $gds_path
quit -noprompt
