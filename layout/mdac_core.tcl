# MDAC core layout

namespace eval cap {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $cap::here caparray.tcl]
source [file join $cap::here ota.tcl]
source [file join $cap::here cmfb.tcl]

# Read the leaf cells back from their GDS as read-only cells, copied verbatim on output.
# Magic drops a resistor's RPM marker (86/20) when it writes the same cell a second time in one session.
load mdac_core -silent
foreach cell {caparray ota cmfb} { cellname delete $cell }
foreach cell [cellname list allcells] {
    if {$cell ne "mdac_core"} { catch {cellname delete $cell} }
}
gds readonly true
foreach cell {caparray ota cmfb} {
    gds read [file join $cap::build $cell.gds]
}

# Find a pin rectangle of a cell in its own microns
proc cap::pin_box {cell net} {
    load $cell
    units internal
    select top cell
    if {[catch {findlabel $net}]} { error "$cell has no pin $net" }
    return [lmap value [box values] {expr {$value / 200.0}}]
}

# Place a cell, turned by 180 degrees or not, with a local point on a core point
namespace eval cap {
    variable placements [dict create]
}
proc cap::place {cell instance turned local_x local_y x y} {
    variable placements
    load mdac_core
    units internal
    box values 0 0 0 0
    set orientation [expr {$turned ? "180" : "0"}]
    getcell $cell $orientation child [grid $local_x] [grid $local_y] parent [grid $x] [grid $y]
    identify $instance
    dict set placements $cell [list $turned $local_x $local_y $x $y]
}

# Map a placed cell's point, pin centre or pin rectangle into the core
proc cap::point_at {cell px py} {
    variable placements
    lassign [dict get $placements $cell] turned local_x local_y x y
    if {$turned} {
        return [list [expr {$x + $local_x - $px}] [expr {$y + $local_y - $py}]]
    }
    return [list [expr {$x - $local_x + $px}] [expr {$y - $local_y + $py}]]
}
proc cap::pin_at {cell net} {
    lassign [dict get $::cap::pins $cell $net] x1 y1 x2 y2
    return [point_at $cell [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
proc cap::rect_at {cell net} {
    lassign [dict get $::cap::pins $cell $net] x1 y1 x2 y2
    return [concat [point_at $cell $x1 $y1] [point_at $cell $x2 $y2]]
}

# Read the pins of the three cells
namespace eval cap {
    variable pins [dict create]
    foreach {cell nets} {
        caparray {vgp vgn csap csan csbp csbn cfbp cfbn trim0 trim1 trim2 trim3 trim4 trim5
            rst rstb vcmi vcm vdd vss}
        ota {inp inn outp outn cmc rst rstb vcm vbn vbp vbnc vbpc vbo vdd vss}
        cmfb {outp outn vcm cmc c1 c1b c2 c2b rst rstb vbp vdd vss}
    } {
        foreach net $nets {
            dict set pins $cell $net [pin_box $cell $net]
        }
        select top cell
        dict set pins $cell bbox [lmap value [box values] {expr {$value / 200.0}}]
    }
}

proc cap::draw_core {} {
    variable pins
    load mdac_core -silent
    units internal
    set ::cap::flip 0

    # Place the array at the origin and the amplifier turned over it, inputs on the array's exits
    place caparray xarray 0 0 0 0 0
    lassign [dict get $pins caparray vgp] x1 y1 x2 y2
    set exit_x [expr {($x1 + $x2) / 2.0}]
    set exit_top $y2
    lassign [dict get $pins ota inn] x1 y1 x2 y2
    place ota xota 1 [expr {($x1 + $x2) / 2.0}] $y2 $exit_x [expr {$exit_top + 2.0}]

    # Place the feedback turned, east of the amplifier's output end
    set ota_east [lindex [pin_at ota vdd] 0]
    set ota_top [lindex [pin_at ota outp] 1]
    set cmfb_west [expr {$ota_east + 8.0}]
    lassign [dict get $pins cmfb outp] x1 y1 x2 y2
    place cmfb xcmfb 1 $x2 [expr {($y1 + $y2) / 2.0}] $cmfb_west [expr {$ota_top + 3.0}]

    # Run the summing nodes straight up into the amplifier inputs
    foreach {net input} {vgp inn vgn inp} {
        lassign [dict get $pins caparray $net] x1 y1 x2 y2
        lassign [pin_at ota $input] x y
        set exit [expr {($x1 + $x2) / 2.0}]
        if {abs($exit - $x) > 0.01} { error "exit of $net is not under the amplifier input $input" }
        rect m4 [expr {$x - 0.5}] [expr {$y2 - 1.0}] [expr {$x + 0.5}] [expr {$y + 0.3}]
        via3 $x $y 0.32 0.32
        pin $net m4 [expr {$x - 0.5}] [expr {$y2 - 1.0}] [expr {$x + 0.5}] $y2
    }

    # Run the outputs from the far end of the amplifier across to the feedback inputs
    foreach net {outp outn} {
        lassign [pin_at ota $net] x y
        lassign [pin_at cmfb $net] cx cy
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] $cy
        via2 $x $cy
        rect m2 $x [expr {$cy - 0.15}] [expr {$cx + 0.3}] [expr {$cy + 0.15}]
        pin $net m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    }

    # Assign channel tracks between the amplifier and the feedback
    set tracks {vss vdd vcm vbp cmc rst rstb}
    set track_x [dict create]
    set x [expr {$ota_east + 0.9}]
    foreach net $tracks {
        dict set track_x $net $x
        set x [expr {$x + 0.9}]
    }
    set reach [dict create]

    # Connect the amplifier pins east to their tracks
    foreach net $tracks {
        lassign [pin_at ota $net] px py
        set tx [dict get $track_x $net]
        rect m2 [expr {$px - 0.3}] [expr {$py - 0.15}] [expr {$tx + 0.2}] [expr {$py + 0.15}]
        stack23 $tx $py
        dict lappend reach $net $py
    }

    # Connect the feedback pins west to their tracks
    foreach net {vcm vbp cmc} {
        lassign [pin_at cmfb $net] px py
        set tx [dict get $track_x $net]
        rect m2 [expr {$tx - 0.2}] [expr {$py - 0.15}] [expr {$px + 0.3}] [expr {$py + 0.15}]
        stack23 $tx $py
        dict lappend reach $net $py
    }

    # Connect the feedback supplies from its full-width strips
    foreach net {vdd vss} {
        lassign [pin_at cmfb $net] px py
        set west [lindex [pin_at cmfb outp] 0]
        set tx [dict get $track_x $net]
        rect m2 [expr {$tx - 0.2}] [expr {$py - 0.15}] [expr {$west + 1.0}] [expr {$py + 0.15}]
        stack23 $tx $py
        dict lappend reach $net $py
    }

    # Bring the feedback resets from its far edge around its south side
    lassign [dict get $pins cmfb bbox] x1 y1 x2 y2
    set cmfb_south [lindex [point_at cmfb $x2 $y2] 1]
    set y [expr {$cmfb_south - 1.5}]
    set detour [expr {[lindex [pin_at cmfb rst] 0] + 2.0}]
    foreach net {rst rstb} {
        lassign [pin_at cmfb $net] px py
        set tx [dict get $track_x $net]
        rect m2 [expr {$px - 0.3}] [expr {$py - 0.15}] [expr {$detour + 0.2}] [expr {$py + 0.15}]
        stack23 $detour $py
        rect m4 [expr {$detour - 0.2}] $y [expr {$detour + 0.2}] $py
        via3 $detour $y
        rect m3 $tx [expr {$y - 0.2}] $detour [expr {$y + 0.2}]
        via3 $tx $y
        dict lappend reach $net $y
        set detour [expr {$detour + 1.0}]
        set y [expr {$y - 1.0}]
    }

    # Take the supplies and vcm down the east side to the array rails
    set rail_end [lindex [dict get $pins caparray bbox] 2]
    set y [expr {$exit_top + 1.0}]
    set column [expr {$rail_end + 1.3}]
    foreach net {vss vdd vcm} {
        set tx [dict get $track_x $net]
        lassign [pin_at caparray $net] px py
        rect m3 $tx [expr {$y - 0.2}] $column [expr {$y + 0.2}]
        via3 $tx $y
        via3 $column $y
        rect m4 [expr {$column - 0.2}] $py [expr {$column + 0.2}] $y
        rect m3 [expr {$rail_end - 0.5}] [expr {$py - 0.2}] [expr {$column + 0.2}] [expr {$py + 0.2}]
        via3 $column $py
        dict lappend reach $net $y
        set y [expr {$y + 0.9}]
        set column [expr {$column + 1.0}]
    }

    # Draw each track as far as its vias reach
    dict for {net ys} $reach {
        set ys [lsort -real $ys]
        set tx [dict get $track_x $net]
        rect m4 [expr {$tx - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$tx + 0.2}] [expr {[lindex $ys end] + 0.3}]
    }

    # Label the ports of the array, the amplifier biases and the feedback clocks
    foreach {cell net port layer} {
        caparray csap csap m3 caparray csan csan m3 caparray csbp csbp m3 caparray csbn csbn m3
        caparray cfbp cfbp m3 caparray cfbn cfbn m3
        caparray trim0 trim0 m3 caparray trim1 trim1 m3 caparray trim2 trim2 m3
        caparray trim3 trim3 m3 caparray trim4 trim4 m3 caparray trim5 trim5 m3
        caparray rst brst m3 caparray rstb brstb m3 caparray vcmi vcmi m3 caparray vcm vcm m3
        caparray vdd vdd m3 caparray vss vss m3
        ota rst rst m2 ota rstb rstb m2 ota vbn vbn m2 ota vbp vbp m2 ota vbnc vbnc m2
        ota vbpc vbpc m2 ota vbo vbo m2
        cmfb c1 c1 m2 cmfb c1b c1b m2 cmfb c2 c2 m2 cmfb c2b c2b m2
    } {
        pin $port $layer {*}[rect_at $cell $net]
    }
}

cap::draw_core
select top cell
gds write [file join $cap::build mdac_core.gds]
puts "wrote [file join $cap::build mdac_core.gds]"
