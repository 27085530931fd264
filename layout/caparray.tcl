# Capacitor array of the MDAC core

namespace eval cap {
    variable flip 0
}

# Mirror about the array centre while side n is drawn
proc cap::fx {x} {
    variable flip
    variable mirror_x
    if {$flip} { set x [expr {2.0 * $mirror_x - $x}] }
    return $x
}
# Convert microns to the 5 nm grid
proc cap::grid {value} {
    return [expr {round($value * 200.0)}]
}
proc cap::um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}
proc cap::setbox {x1 y1 x2 y2} {
    set x1 [fx $x1]
    set x2 [fx $x2]
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

# Paint, erase or label a box
proc cap::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}
proc cap::erase_rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    erase $layer
}
proc cap::pin {net layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
    label $net c $layer
}

# Draw a contact centred on x y with its metal pads
proc cap::contact {cut lower upper lower_margin upper_margin x y w h} {
    set w [expr {$w / 2.0}]
    set h [expr {$h / 2.0}]
    set a [expr {$w + $lower_margin}]
    set b [expr {$h + $lower_margin}]
    rect $lower [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    set a [expr {$w + $upper_margin}]
    set b [expr {$h + $upper_margin}]
    rect $upper [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect $cut [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}
proc cap::mcon {x y {w 0.17} {h 0.17}} { contact mcon li m1 0.08 0.06 $x $y $w $h }
proc cap::via1 {x y {w 0.26} {h 0.26}} { contact via1 m1 m2 0.06 0.06 $x $y $w $h }
proc cap::via2 {x y {w 0.28} {h 0.28}} { contact via2 m2 m3 0.06 0.05 $x $y $w $h }
proc cap::via3 {x y {w 0.32} {h 0.32}} { contact via3 m3 m4 0.07 0.06 $x $y $w $h }

# Stack metal2 to metal4
proc cap::stack23 {x y} {
    via2 $x $y 0.28 0.28
    via3 $x $y 0.36 0.36
}

# Place a kit transistor centred on x y
proc cap::device {kind name w l x y} {
    set x [fx $x]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf 1 m 1 \
        guard 0 full_metal 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 400.0}]
    set dy [expr {$y - ($y1 + $y2) / 400.0}]
    if {$dx >= 0} { move e [um $dx] } else { move w [um [expr {-$dx}]] }
    if {$dy >= 0} { move n [um $dy] } else { move s [um [expr {-$dy}]] }
    select clear
}

# Set the array constants
namespace eval cap {
    variable pitch_x 11.1
    variable pitch_y 8.76
    variable mirror_x [expr {3.5 * $pitch_x}]
    variable half 3.88
    variable row_north 35.6
    variable row_south -10.25
    variable columns {
        {csan csbn} {csap csbp} {vgp cfbp} {vgn cfbn}
        {vgn cfbn} {vgp cfbp} {csap csbp} {csan csbn}
    }
    variable bus_north {csan 41.6 csap 43.6 vgp 45.6 vgn 47.6}
    variable bus_south {cfbn -16.5 cfbp -18.5 csbp -20.5 csbn -22.5}
    variable shields {42.6 44.6 46.6 48.6}
    variable shield_north 48.6
    variable exit_north 50.0
    variable exit_vgp 58.45
    variable exit_vgn 61.05

    # give trims and side tracks in side p coordinates
    variable trim_x -50.0
    variable cs_trim_y -27.0
    variable cf_trim_y 8.0
    variable track_cfbp [expr {$trim_x + 25.6}]
    variable track_vcm [expr {$trim_x + 26.8}]
    variable track_csap [expr {$trim_x + 28.5}]
    variable track_csbp [expr {$trim_x + 30.0}]
    variable track_tbf [expr {$trim_x - 10.0}]
    variable shield_tbf [expr {$trim_x - 9.0}]
    variable bridge_cs_x [expr {$trim_x + 16.965}]
    variable bridge_cf_x [expr {$trim_x + 23.6 - 16.965}]

    # lay out the switch block
    variable rail_west -60.5
    variable rail_side_east -7.5
    variable row_y -33.0
    variable rails {
        vdd rstb rst vcmi vcm cs tbs guard_tbs tbf guard_b0 b0 b1 b2 b3 b4 b5
        trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 vss
    }
    variable side_rails {cs tbs guard_tbs tbf guard_b0 b0 b1 b2 b3 b4 b5}
    variable device_x -58.0
    variable device_pitch 1.75
}
proc cap::constants {} {
    uplevel 1 {foreach name [info vars ::cap::*] { variable [namespace tail $name] }}
}
proc cap::column_x {c} { return [expr {$c * $::cap::pitch_x}] }
proc cap::row_y {r} { return [expr {$r * $::cap::pitch_y}] }
proc cap::rail_y {net} {
    set index [lsearch -exact $::cap::rails $net]
    if {$index < 0} { error "no rail $net" }
    return [expr {-36.4 - 0.9 * $index}]
}

# Draw a dummy unit with its top plate tied west to the guard
proc cap::dummy_unit {x y} {
    constants
    rect mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect mimcc [expr {$x - 3.6}] [expr {$y - 0.5}] [expr {$x - 2.6}] [expr {$y + 0.5}]
    rect m4 [expr {$x - $pitch_x / 2.0}] [expr {$y - 0.6}] [expr {$x - 2.5}] [expr {$y + 0.6}]
}

# Draw the Cs and Cf columns of both sides in one array
proc cap::main_array {} {
    constants

    # Lay a grounded metal3 sheet under the dummy ring and between the columns
    set sheet_south [expr {$row_south - $half - 1.0}]
    set sheet_north [expr {$row_north + $half + 1.0}]
    rect m3 [expr {[column_x -1] - $pitch_x / 2.0 - 0.6}] $sheet_south [expr {[column_x 8] + $pitch_x / 2.0 + 0.6}] $sheet_north
    set plate_south [expr {-$half - 1.1}]
    set plate_north [expr {[row_y 3] + $half + 0.2}]
    for {set c 0} {$c < 8} {incr c} {
        set x [column_x $c]
        erase_rect m3 [expr {$x - $half - 1.34}] [expr {$plate_south - 0.5}] \
            [expr {$x + $half + 1.34}] [expr {[row_y 3] + $half + 1.34}]
    }

    # Place the dummy ring
    foreach c {-1 8} {
        foreach y [list $row_south [row_y 0] [row_y 1] [row_y 2] [row_y 3] $row_north] {
            dummy_unit [column_x $c] $y
        }
    }
    for {set c 0} {$c < 8} {incr c} {
        dummy_unit [column_x $c] $row_south
        dummy_unit [column_x $c] $row_north
    }

    # Draw the active columns, one bottom plate and one top strap each
    for {set c 0} {$c < 8} {incr c} {
        lassign [lindex $columns $c] top bottom
        set x [column_x $c]
        rect m3 [expr {$x - $half - 0.2}] $plate_south [expr {$x + $half + 0.2}] $plate_north
        for {set r 0} {$r < 4} {incr r} {
            set y [row_y $r]
            rect mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            rect mimcc [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        }
        rect m4 [expr {$x - 1.1}] [expr {[row_y 0] - 1.1}] [expr {$x + 1.1}] [dict get $bus_north $top]
        rect m2 [expr {$x - 0.5}] [dict get $bus_south $bottom] [expr {$x + 0.5}] [expr {$plate_south + 0.7}]
        via2 $x [expr {$plate_south + 0.45}] 0.8 0.3
    }

    # Run grounded metal4 guards between the columns, the outer two on to the vss rail and the bus shields
    for {set c -1} {$c <= 9} {incr c} {
        set x [expr {[column_x $c] - $pitch_x / 2.0}]
        set south [expr {$sheet_south + 0.3}]
        set north [expr {$sheet_north - 0.3}]
        if {$c == -1 || $c == 9} {
            set south [expr {[rail_y vss] - 0.3}]
            set north [expr {$shield_north + 0.4}]
        }
        rect m4 [expr {$x - 0.5}] $south [expr {$x + 0.5}] $north
        foreach y [list [expr {$sheet_south + 0.6}] [expr {$sheet_north - 0.6}]] {
            via3 $x $y 0.4 0.4
        }
    }
    foreach c {-1 9} {
        via3 [expr {[column_x $c] - $pitch_x / 2.0}] [rail_y vss] 0.36 0.36
    }
}

# List the x of every column whose top (0) or bottom (1) plate is on a net
proc cap::columns_of {plate net} {
    set xs {}
    for {set c 0} {$c < 8} {incr c} {
        if {[lindex $::cap::columns $c $plate] eq $net} { lappend xs [column_x $c] }
    }
    return $xs
}

# Join the top plates above the array
proc cap::north_buses {} {
    constants
    dict for {net y} $bus_north {
        set xs [columns_of 0 $net]
        foreach x $xs { via3 $x $y 1.6 0.6 }
        set west [lindex $xs 0]
        set east [lindex $xs end]
        switch $net {
            csap { set west $track_csap }
            vgp {
                set west $bridge_cf_x
                set east $exit_vgp
            }
            csan { set east [expr {2 * $mirror_x - $track_csap}] }
            vgn { set east [expr {2 * $mirror_x - $bridge_cf_x}] }
        }
        rect m3 [expr {$west - 0.5}] [expr {$y - 0.5}] [expr {$east + 0.5}] [expr {$y + 0.5}]
    }
    pin csap m3 [column_x 1] 43.1 [column_x 2] 44.1
    pin csan m3 [column_x 6] 41.1 [column_x 7] 42.1

    # Shield the buses from each other with grounded lines
    set west [expr {[column_x -1] - $pitch_x / 2.0}]
    set east [expr {[column_x 9] - $pitch_x / 2.0}]
    foreach y $shields {
        rect m3 [expr {$west - 0.5}] [expr {$y - 0.2}] [expr {$east + 0.5}] [expr {$y + 0.2}]
        contact via3 m3 m4 0.04 0.06 $west $y 0.32 0.32
        contact via3 m3 m4 0.04 0.06 $east $y 0.32 0.32
    }

    # Take the summing nodes out to the amplifier inputs.
    # The side p exit crosses the side n bus, which couples only the two summing nodes.
    foreach {net x} [list vgp $exit_vgp vgn $exit_vgn] {
        set y [dict get $bus_north $net]
        via3 $x $y 0.6 0.6
        rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] $exit_north
        pin $net m4 [expr {$x - 0.5}] [expr {$exit_north - 1.0}] [expr {$x + 0.5}] $exit_north
    }
}

# Join the bottom plates below the array
proc cap::south_buses {} {
    constants
    dict for {net y} $bus_south {
        set xs [columns_of 1 $net]
        foreach x $xs { via2 $x $y 0.6 0.6 }
        set west [lindex $xs 0]
        set east [lindex $xs end]
        switch $net {
            cfbp { set west $track_cfbp }
            csbp { set west $track_csbp }
            cfbn { set east [expr {2 * $mirror_x - $track_cfbp}] }
            csbn { set east [expr {2 * $mirror_x - $track_csbp}] }
        }
        rect m3 [expr {$west - 0.5}] [expr {$y - 0.5}] [expr {$east + 0.5}] [expr {$y + 0.5}]
        pin $net m3 [expr {$west - 0.5}] [expr {$y - 0.5}] [expr {$west + 0.5}] [expr {$y + 0.5}]
    }
}

# Draw a bridged trim array 23.6 um wide, its tracks west of it (east when turned)
proc cap::trim_array {x0 y0 turned groups} {
    set tx [list apply {{x0 turned u} {
        expr {$turned ? $x0 + 23.6 - $u : $x0 + $u}
    }} $x0 $turned]
    set rows {0 2.9 5.8 8.7 12.3 15.2 18.8 22.4}

    # list the unit positions of each group
    set units [dict create]
    for {set r 0} {$r < 7} {incr r} {
        set group [expr {$r < 4 ? 5 : ($r < 6 ? 4 : 3)}]
        for {set j 0} {$j < 8} {incr j} {
            dict lappend units $group [list [expr {$j * 2.9}] [lindex $rows $r]]
        }
    }
    foreach u {0 2.9 5.8 8.7} { dict lappend units 2 [list $u 22.4] }
    foreach u {12.3 15.2} { dict lappend units 1 [list $u 22.4] }
    dict lappend units 0 [list 18.8 22.4]

    # draw the bottom plates
    set plates {5 {-0.2 -0.2 22.5 10.9} 4 {-0.2 12.1 22.5 17.4} 3 {-0.2 18.6 22.5 21.0}
        2 {-1.0 22.2 10.9 24.6} 1 {12.1 22.2 17.4 24.6} 0 {18.6 22.2 21.6 24.6}}
    dict for {group box} $plates {
        lassign $box u1 v1 u2 v2
        rect m3 [{*}$tx $u1] [expr {$y0 + $v1}] [{*}$tx $u2] [expr {$y0 + $v2}]
    }

    # draw the units with their top contacts and row straps
    dict for {group list} $units {
        foreach unit $list {
            lassign $unit u v
            rect mimcap [{*}$tx $u] [expr {$y0 + $v}] [{*}$tx [expr {$u + 2.0}]] [expr {$y0 + $v + 2.0}]
            rect mimcc [{*}$tx [expr {$u + 0.7}]] [expr {$y0 + $v + 0.7}] \
                [{*}$tx [expr {$u + 1.3}]] [expr {$y0 + $v + 1.3}]
        }
    }
    foreach v $rows {
        rect m4 [{*}$tx 0.6] [expr {$y0 + $v + 0.6}] [{*}$tx 23.6] [expr {$y0 + $v + 1.4}]
    }
    rect m4 [{*}$tx 22.8] [expr {$y0 + 0.6}] [{*}$tx 23.6] [expr {$y0 + 28.4}]

    # add the bridge capacitor, its bottom plate on the spine
    rect m3 [{*}$tx 14.8] [expr {$y0 + 25.8}] [{*}$tx 23.8] [expr {$y0 + 30.13}]
    rect mimcap [{*}$tx 15.0] [expr {$y0 + 26.0}] [{*}$tx 18.93] [expr {$y0 + 29.93}]
    rect mimcc [{*}$tx 16.465] [expr {$y0 + 27.465}] [{*}$tx 17.465] [expr {$y0 + 28.465}]
    rect m4 [{*}$tx 16.365] [expr {$y0 + 27.365}] [{*}$tx 17.565] [expr {$y0 + 28.565}]
    via3 [{*}$tx 23.2] [expr {$y0 + 27.965}] 0.4 0.4

    # take the bottom plates to their tracks, the shared row in metal2
    set tracks [dict create]
    set taps {5 {m3 -0.2 5.35} 4 {m3 -0.2 14.75} 3 {m3 -0.2 19.8}
        2 {m2 -0.6 22.6} 1 {m2 14.75 23.4} 0 {m2 21.3 24.2}}
    dict for {group tap} $taps {
        lassign $tap layer u v
        set net [dict get $groups $group]
        if {![dict exists $tracks $net]} {
            dict set tracks $net [expr {-2.0 - 1.2 * [dict size $tracks]}]
        }
        set track [dict get $tracks $net]
        set y [expr {$y0 + $v}]
        if {$layer eq "m3"} {
            rect m3 [{*}$tx [expr {$track - 0.3}]] [expr {$y - 0.4}] [{*}$tx $u] [expr {$y + 0.4}]
            via3 [{*}$tx $track] $y 0.36 0.36
        } else {
            via2 [{*}$tx $u] $y 0.28 0.28
            rect m2 [{*}$tx [expr {$track - 0.2}]] [expr {$y - 0.2}] [{*}$tx $u] [expr {$y + 0.2}]
            stack23 [{*}$tx $track] $y
        }
    }
    set result {}
    dict for {net u} $tracks {
        lappend result $net [{*}$tx $u]
    }
    return $result
}

# Draw a vertical metal4 track
proc cap::track {x y1 y2} {
    rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# Draw the trim arrays of one side with their tracks
proc cap::trim_side {side} {
    constants

    # Draw the Cs trim, bridge on csa, units switched between csb and vcm
    set tracks [trim_array $trim_x $cs_trim_y 0 \
        [list 5 b5 4 b4 3 b3 2 b2 1 b1 0 b0]]
    dict for {net x} $tracks {
        set top [expr {$cs_trim_y + [dict get {b5 5.35 b4 14.75 b3 19.8 b2 22.6 b1 23.4 b0 24.2} $net]}]
        track $x [expr {[rail_y $net] - 0.3}] [expr {$top + 0.3}]
        via3 $x [rail_y $net] 0.36 0.36
    }
    set x [expr {$trim_x + 23.2}]
    rect m4 [expr {$x - 0.4}] [expr {[rail_y tbs] - 0.3}] [expr {$x + 0.4}] [expr {$cs_trim_y + 1.0}]
    via3 $x [rail_y tbs] 0.36 0.36

    # Draw the Cf copy turned, bridge on vg, units on vcm except the top group on cfb
    set tracks [trim_array $trim_x $cf_trim_y 1 \
        [list 5 cfb 4 vcm 3 vcm 2 vcm 1 vcm 0 vcm]]
    set y [dict get $::cap::bus_south cfb$side]
    track [dict get $tracks cfb] [expr {$y - 0.3}] [expr {$cf_trim_y + 5.65}]
    via3 [dict get $tracks cfb] $y 0.36 0.36
    set x [dict get $tracks vcm]
    track $x [expr {[rail_y vcm] - 0.3}] [expr {$cf_trim_y + 24.5}]
    via3 $x [rail_y vcm] 0.36 0.36

    # Take the Cf bridge node down the far side to its reset switches
    set y [expr {$cf_trim_y - 1.0}]
    rect m4 $trim_x [expr {$y - 0.4}] [expr {$trim_x + 0.8}] [expr {$cf_trim_y + 1.0}]
    rect m4 [expr {$track_tbf - 0.3}] [expr {$y - 0.4}] [expr {$trim_x + 0.8}] [expr {$y + 0.4}]
    track $track_tbf [expr {[rail_y tbf] - 0.3}] [expr {$y + 0.4}]
    via3 $track_tbf [rail_y tbf] 0.36 0.36

    # Guard the Cf bridge track and rail with grounded lines.
    # Bit 0's track and rail otherwise run next to them and couple about 8.7 fF into the Cf bridge node, which skews the trim steps.
    rect m4 [expr {$shield_tbf - 0.2}] [expr {[rail_y vss] - 0.3}] [expr {$shield_tbf + 0.2}] [expr {$y - 0.7}]
    foreach net {vss guard_tbs guard_b0} {
        via3 $shield_tbf [rail_y $net] 0.36 0.36
    }

    # Drop the summing node to the Cf bridge
    set y [dict get $bus_north vg$side]
    rect m4 [expr {$bridge_cf_x - 0.5}] [expr {$cf_trim_y + 27.5}] [expr {$bridge_cf_x + 0.5}] [expr {$y + 0.5}]
    via3 $bridge_cf_x $y 0.6 0.6

    # Drop the Cs top plate to the Cs bridge
    set y [dict get $bus_north csa$side]
    set jog [expr {$cs_trim_y + 32.0}]
    track $track_csap [expr {$jog - 0.4}] [expr {$y + 0.5}]
    via3 $track_csap $y 0.6 0.6
    via3 $track_csap $jog 0.36 0.36
    rect m3 [expr {$bridge_cs_x - 0.4}] [expr {$jog - 0.4}] [expr {$track_csap + 0.4}] [expr {$jog + 0.4}]
    via3 $bridge_cs_x $jog 0.36 0.36
    rect m4 [expr {$bridge_cs_x - 0.5}] [expr {$cs_trim_y + 27.5}] [expr {$bridge_cs_x + 0.5}] [expr {$jog + 0.4}]

    # Take the Cs bottom plate down to the switches
    set y [dict get $bus_south csb$side]
    track $track_csbp [expr {[rail_y cs] - 0.3}] [expr {$y + 0.5}]
    via3 $track_csbp $y 0.6 0.6
    via3 $track_csbp [rail_y cs] 0.36 0.36
}

# Place a transistor and take its source, gate and drain to their rails
proc cap::transistor {x y name kind w l source gate drain} {
    device $kind $name $w $l $x $y
    set direction -1
    foreach {offset net} [list -0.6 $source 0.6 $drain] {
        set edge [expr {$offset < 0 ? -0.105 : 0.105}]
        rect m1 [expr {$x + $offset + ($offset < 0 ? -0.19 : 0.19)}] [expr {$y - 0.2}] [expr {$x + $edge}] [expr {$y + 0.2}]
        via1 [expr {$x + $offset}] $y
        stub [expr {$x + $offset}] $y $net
    }
    # Widen the unused gate contact to the minimum metal1 area
    set pad [expr {$y - $direction * ($w / 2.0 + 0.16)}]
    rect m1 [expr {$x - 0.16}] $pad [expr {$x + 0.16}] [expr {$pad - $direction * 0.3}]

    set pad [expr {$y + $direction * ($w / 2.0 + 0.2)}]
    set via [expr {$y + $direction * ($w / 2.0 + 1.2)}]
    rect m1 [expr {$x - 0.16}] $pad [expr {$x + 0.16}] [expr {$via + $direction * 0.16}]
    via1 $x $via
    stub $x $via $gate
}
proc cap::stub {x y net} {
    set rail [rail_y $net]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $rail
    via2 $x $rail
}

# Draw a tap strip along a row, tied to its rail at the west end
proc cap::tap_strip {kind x1 x2 y net} {
    set x1 [expr {$x1 - 1.4}]
    set x2 [expr {$x2 + 1.0}]
    if {$kind eq "pfet"} {
        rect nwell [expr {$x1 - 0.4}] [expr {$y - 3.8}] [expr {$x2 + 0.4}] [expr {$y + 0.6}]
        set diff nsubdiff
    } else {
        set diff psubdiff
    }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect ${diff}cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    via1 [expr {$x1 + 0.2}] $y
    stub [expr {$x1 + 0.2}] $y $net
}

# Place the trim switches and bridge resets of one side, sizes as in the schematic
proc cap::switch_side {side} {
    constants
    set nfets {}
    set pfets {}
    for {set k 0} {$k < 6} {incr k} {
        lappend nfets [list MTs${side}${k}an nfet_01v8_lvt 1 0.15 cs trim$k b$k] \
            [list MTs${side}${k}bn nfet_01v8_lvt 1 0.15 b$k trimb$k vcm]
        lappend pfets [list MTs${side}${k}ap pfet_01v8_lvt 2 0.35 b$k trimb$k cs] \
            [list MTs${side}${k}bp pfet_01v8_lvt 2 0.35 b$k trim$k vcm]
    }
    lappend nfets [list MRs${side}n nfet_01v8 0.42 0.15 vcmi rst tbs] \
        [list MRf${side}n nfet_01v8 0.42 0.15 vcmi rst tbf]
    lappend pfets [list MRs${side}p pfet_01v8 0.42 0.15 vcmi rstb tbs] \
        [list MRf${side}p pfet_01v8 0.42 0.15 vcmi rstb tbf]
    set x [device_row nfet $device_x $nfets]
    device_row pfet [expr {$x + 2.0}] $pfets

    # Drop a grounded line between the rows.
    # The last nfet's tbf lead otherwise runs beside the first pfet's bit 0 lead down to the rails.
    stub [expr {$x + 0.15}] [expr {$row_y + 1.0}] vss
}

# Place a row of one kind with its tap strip and return the next free x
proc cap::device_row {kind first devices} {
    constants
    set x $first
    foreach device $devices {
        transistor $x $row_y {*}$device
        set x [expr {$x + $device_pitch}]
    }
    set last [expr {$x - $device_pitch}]
    tap_strip $kind $first $last [expr {$row_y + 2.1}] [expr {$kind eq "nfet" ? "vss" : "vdd"}]
    return $x
}

# Place the shared trim inverters
proc cap::inverters {} {
    constants
    set nfets {}
    set pfets {}
    for {set k 0} {$k < 6} {incr k} {
        lappend nfets [list MI${k}n nfet_01v8 0.5 0.15 vss trim$k trimb$k]
        lappend pfets [list MI${k}p pfet_01v8 1 0.15 vdd trim$k trimb$k]
    }
    set x [device_row nfet [expr {$mirror_x - 11 * $device_pitch / 2.0 - 1.0}] $nfets]
    device_row pfet [expr {$x + 2.0}] $pfets
}

# Draw the switch rails, side nets on each side and shared nets across
proc cap::rails {} {
    constants
    set east [expr {2 * $mirror_x - $rail_west}]
    foreach net $rails {
        set y [rail_y $net]
        if {$net in $side_rails} {
            rect m3 $rail_west [expr {$y - 0.2}] $rail_side_east [expr {$y + 0.2}]
            set ::cap::flip 1
            rect m3 $rail_west [expr {$y - 0.2}] $rail_side_east [expr {$y + 0.2}]
            set ::cap::flip 0
        } else {
            rect m3 $rail_west [expr {$y - 0.2}] $east [expr {$y + 0.2}]
            if {![string match trimb* $net]} {
                pin $net m3 $rail_west [expr {$y - 0.2}] [expr {$rail_west + 1.0}] [expr {$y + 0.2}]
            }
        }
    }
}

# Draw the whole array cell
proc cap::draw_caparray {} {
    load caparray -silent
    units internal
    box values 0 0 0 0
    main_array
    north_buses
    south_buses
    rails
    inverters
    foreach side {p n} turned {0 1} {
        set ::cap::flip $turned
        trim_side $side
        switch_side $side
    }
    set ::cap::flip 0
}

cap::draw_caparray
set cap::build [file join [file dirname [file dirname [file normalize [info script]]]] build layout]
file mkdir $cap::build
gds write [file join $cap::build caparray.gds]
