# Drawing procedures for the analog cells

namespace eval lay {
    variable grid 200.0
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Open an empty cell and clear the tables a previous cell script left behind
proc lay::start {name} {
    magic::snap internal
    magic::load $name -silent
    magic::select top cell
    magic::erase *
    uplevel #0 {unset -nocomplain track reach column edge rowinfo level spans rails order}
}

# Convert microns to internal units
proc lay::u {x} {
    variable grid
    return [expr {int(round($x * $grid))}]
}

# Set the box in microns, corners in any order
proc lay::area {x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    magic::box values [u $xa] [u $ya] [u $xb] [u $yb]
}

# Paint one rectangle
proc lay::rect {layer x1 y1 x2 y2} {
    lay::area $x1 $y1 $x2 $y2
    magic::paint $layer
}

# Paint a wire of given width along a horizontal or vertical segment
proc lay::wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        lay::rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        lay::rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Place a contact with its two metals, centred on x y
proc lay::contact {lower upper cut half lowext upext x y} {
    set l [lindex $lowext 0]
    set ly [lindex $lowext 1]
    set ux [lindex $upext 0]
    set uy [lindex $upext 1]
    lay::rect $lower [expr {$x - $half - $l}] [expr {$y - $half - $ly}] \
        [expr {$x + $half + $l}] [expr {$y + $half + $ly}]
    lay::rect $upper [expr {$x - $half - $ux}] [expr {$y - $half - $uy}] \
        [expr {$x + $half + $ux}] [expr {$y + $half + $uy}]
    lay::rect $cut [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc lay::mcon {x y} { lay::contact locali metal1 viali 0.085 {0 0} {0.03 0.06} $x $y }
proc lay::via1 {x y} { lay::contact metal1 metal2 via1 0.13 {0 0.03} {0.03 0} $x $y }
proc lay::via2 {x y} { lay::contact metal2 metal3 via2 0.14 {0.045 0} {0.025 0.025} $x $y }
proc lay::via3 {x y} { lay::contact metal3 metal4 via3 0.16 {0.03 0.03} {0.005 0.005} $x $y }

# Stack vias from metal1 up to the given metal
proc lay::stack {x y top} {
    lay::via1 $x $y
    if {$top >= 3} { lay::via2 $x $y }
    if {$top >= 4} { lay::via3 $x $y }
}

# Make a kit device cell once per parameter set
proc lay::device {name args} {
    set parameters [magic::gencell_defaults $name sky130 [dict create {*}$args]]
    set cell ${name}_[magic::get_gencell_hash $parameters]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        set editing [cellname list self]
        set cell [magic::gencell_makecell sky130::$name {*}$args]
        magic::load $editing
    }
    return $cell
}

# Place a device cell with its origin at x y
proc lay::place {cell x y {instance ""}} {
    magic::box values 0 0 0 0
    magic::getcell $cell child 0 0 parent [u $x] [u $y]
    if {$instance ne ""} {
        magic::identify $instance
    }
}

# Draw a horizontal substrate or well tap strip, centred on y
proc lay::tap {kind x1 x2 y {metal 1}} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    lay::rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    lay::rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    lay::rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    if {$metal} {
        lay::rect metal1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
        lay::rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    }
}

# Label a port on a metal rectangle
proc lay::pin {name layer x1 y1 x2 y2} {
    lay::rect $layer $x1 $y1 $x2 $y2
    lay::area $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make
}

# Write the edit cell as GDS under build/layout
proc lay::write {cell} {
    variable root
    set folder [file join $root build layout]
    file mkdir $folder
    select top cell
    gds write [file join $folder $cell.gds]
    puts "wrote [file join $folder $cell.gds]"
}
