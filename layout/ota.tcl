# OTA layout

source [file join [file dirname [info script]] devices.tcl]

lay::start ota

# Rows from the bottom up: name, type, finger width, length, net strapped down to the rail below, tracks over the
# fingers from the bottom, gate bars above them. Nets of the small switches take the lowest tracks because their
# strips can only reach down.
set rows {
    stage2   n 10 0.5 vss {outp vcm outn tail2}              {vbn o1p o1n rst}
    load2    p 8  1   vdd {outp vcm outn}                    {cmc rstb}
    cascodep p 8  1   {}  {o1p o1n foldp foldn}              {vbpc}
    sourcep  p 8  1   vdd {foldp pcm foldn}                  {vbp pcm}
    cascoden n 10 0.5 vss {o1p o1n ddap pcm vdd sinkp sinkn ddan} {vbo o1p o1n vbnc vbn rst}
    sink     n 10 0.5 vss {sinkp tail sinkn}                 {vbn}
    pair     n 6  0.5 {}  {tail foldp foldn}                 {inp inn}
}

# Stack the rows with a tap rail under each
set top 0.0
foreach {row type width length down tracks bars} $rows {
    set rail [expr {$top + 0.8}]
    set center [expr {$rail + 1.3 + $width / 2.0}]
    set rowinfo($row) [list $type $center $width $length $down $rail]
    set offset [expr {0.5 - $width / 2.0}]
    foreach net $tracks {
        set level($row,$net) [expr {$center + $offset}]
        set offset [expr {$offset + 0.8}]
    }
    set offset [expr {$width / 2.0 + 0.55}]
    foreach net $bars {
        set level($row,$net/gate) [expr {$center + $offset}]
        set offset [expr {$offset + 0.7}]
    }
    set top [expr {$center + $offset - 0.2}]
    lappend order $row
}
set height [expr {$top + 1.0}]

# Draw one island of fingers on a row, each strip and gate wired to its net
proc island {row x strips gates {width ""} {length ""}} {
    global rowinfo level reach
    lassign $rowinfo($row) type center rowwidth rowlength down rail
    if {$width eq ""} { set width $rowwidth }
    if {$length eq ""} { set length $rowlength }
    set fingers [llength $gates]
    set pitch [expr {$length + 0.29}]
    set cell [lay::device sky130_fd_pr__${type}fet_01v8_lvt w $width l $length nf $fingers guard 0 botc 0]
    set middle [expr {$x + ($fingers * $pitch + 0.29) / 2.0}]
    lay::place $cell $middle $center
    set bottom [expr {$center - $width / 2.0}]

    # Wire the strips down to a track or the rail
    set index 0
    foreach net $strips {
        set sx [expr {$middle + ($index - $fingers / 2.0) * $pitch}]
        if {$net eq $down} {
            lay::rect metal1 [expr {$sx - 0.115}] [expr {$rail + 0.3}] [expr {$sx + 0.115}] [expr {$bottom + 0.2}]
        } else {
            set y $level($row,$net)
            if {$y < $bottom + 0.2} {
                lay::rect metal1 [expr {$sx - 0.115}] [expr {$y - 0.16}] [expr {$sx + 0.115}] [expr {$bottom + 0.2}]
            }
            lay::via1 $sx $y
            lappend reach($row,$net) $sx
        }
        incr index
    }

    # Lift each gate to its bar
    if {$type eq "n"} {
        set pad [expr {$center + $width / 2.0 + 0.16}]
    } else {
        set pad [expr {$center + $width / 2.0 + 0.205}]
    }
    set half [expr {min(max($length / 2.0 - 0.02, 0.145), 0.23)}]
    set index 0
    foreach net $gates {
        set gx [expr {$middle + ($index + 0.5 - $fingers / 2.0) * $pitch}]

        # Tie a dummy gate to the strip on its outer side, which must carry the net of the strip on its inner side
        if {$net eq "dummy"} {
            set sx [expr {$index == 0 ? $gx - $pitch / 2.0 : $gx + $pitch / 2.0}]
            lay::rect metal1 [expr {$sx - 0.115}] [expr {$pad - 0.5}] [expr {$sx + 0.115}] [expr {$pad + 0.05}]
            lay::rect metal1 $sx [expr {$pad - 0.155}] $gx [expr {$pad + 0.05}]
            incr index
            continue
        }
        set y $level($row,$net/gate)
        lay::rect metal1 [expr {$gx - $half}] $pad [expr {$gx + $half}] [expr {$y + 0.16}]
        lay::via1 $gx $y
        lappend reach($row,$net/gate) $gx
        incr index
    }
    return [expr {$x + $fingers * $pitch + 0.29}]
}

# Output stage: second-stage pair between the halves of its tail, reset switches at the ends
set x [island stage2 3.0 {outp vcm} {rst} 1 0.15]
set strips {vss}
set gates {}
for {set i 0} {$i < 11} {incr i} {
    lappend strips [expr {$i % 2 ? "vss" : "tail2"}]
    lappend gates vbn
}
foreach side {p n n p p n n p p n} {
    lappend strips out$side tail2
    lappend gates o1$side o1$side
}
for {set i 0} {$i < 11} {incr i} {
    lappend strips [expr {$i % 2 ? "tail2" : "vss"}]
    lappend gates vbn
}
set x [island stage2 [expr {$x + 1.2}] $strips $gates]
set x [island stage2 [expr {$x + 1.2}] {vcm outn} {rst} 1 0.15]
set right $x

# Second-stage loads, ABBA in pairs of fingers
set x [island load2 3.0 {vcm outp} {rstb} 1 0.35]
set strips {vdd}
set gates {}
foreach side {p n n p p n n p p n n p p n n p} {
    lappend strips out$side vdd
    lappend gates cmc cmc
}
set x [island load2 [expr {$x + 1.2}] $strips $gates]
set x [island load2 [expr {$x + 1.2}] {outn vcm} {rstb} 1 0.35]
set right [expr {max($right, $x)}]

# PMOS cascodes, ABBA in islands of four fingers
set x 3.0
foreach side {p n n p} {
    set strips [list fold$side o1$side fold$side o1$side fold$side]
    set x [expr {[island cascodep $x $strips {vbpc vbpc vbpc vbpc} 5] + 1.2}]
}

# Folding current sources ABBA in pairs of fingers, the first-stage CM loop devices at the ends, then the pcm diode
set strips {foldp vdd foldp vdd}
foreach side {p n n p} {
    lappend strips fold$side vdd
}
lappend strips foldn vdd foldn
set x [island sourcep 3.0 $strips {pcm pcm pcm vbp vbp vbp vbp vbp vbp vbp vbp pcm pcm pcm}]
set x [island sourcep [expr {$x + 1.2}] {vdd pcm vdd} {pcm pcm}]

# NMOS cascodes, level shifters of the CM loop, first-stage reset
set x [island cascoden 3.0 {vss ddap} {vbn}]
set x [island cascoden [expr {$x + 1.2}] {pcm ddap vdd} {vbo o1p}]
set x [island cascoden [expr {$x + 1.2}] {sinkp o1p} {vbnc}]
set x [island cascoden [expr {$x + 1.2}] {o1p o1n} {rst} 1 0.15]
set x [island cascoden [expr {$x + 1.2}] {o1n sinkn} {vbnc}]
set x [island cascoden [expr {$x + 1.2}] {vdd ddan pcm} {o1n vbo}]
set x [island cascoden [expr {$x + 1.2}] {ddan vss} {vbn}]

# Tail and sinks
set x [island sink 3.0 {vss sinkp vss tail vss tail vss sinkn vss} {vbn vbn vbn vbn vbn vbn vbn vbn}]

# Input pair, ABBA in pairs of fingers between two dummies
set strips {tail tail foldp tail foldn tail foldn tail foldp tail tail}
set gates {dummy inp inp inn inn inn inn inp inp dummy}
set x [island pair [expr {3.0 - 0.79}] $strips $gates]

set width [expr {$right + 1.0}]

# Assign the vertical buses on metal3
set column(inp) 5.0
set column(inn) 7.6
set column(vss) 0.9
set column(vdd) 2.0
set x 10.0
foreach net {vbn outp vcm outn rst o1p sinkp o1n sinkn pcm tail foldp foldn} {
    set column($net) $x
    set x [expr {$x + 1.0}]
}

# Take the bias and clock ports to the left edge
foreach {net row} {vbn sink/gate rst stage2/gate vcm stage2 vbo cascoden/gate vbnc cascoden/gate vbpc cascodep/gate
        vbp sourcep/gate cmc load2/gate rstb load2/gate} {
    lassign [split $row /] row kind
    set name [string trimright $net/$kind /]
    lappend reach($row,$name) 0.0
    set edge($name) $row
}

# Miller resistors and capacitors to the right of the rows
set resistor [lay::device sky130_fd_pr__res_high_po_0p69 w 1 l 4 guard 0 wmax 1]
set capacitor [lay::device sky130_fd_pr__cap_mim_m3_1 w 19.9 l 19.9]
set size 19.9
set plate_left [expr {$width + 9.0}]
set cap_x [expr {$plate_left + $size / 2.0 + 0.93}]
set cap_y(p) [expr {0.5 + $size / 2.0 + 0.2}]
set cap_y(n) [expr {$cap_y(p) + $size + 2.4}]
set tab_x [expr {$plate_left - 2.0}]
set total [expr {$cap_x + $size / 2.0 + 1.5}]
foreach side {p n} offset {1.5 4.0} jog {4.2 3.0} {
    set res_x [expr {$width + $offset}]
    set low $level(cascodep,o1$side)
    set high [expr {$low + 6.0}]
    lay::place $resistor $res_x [expr {$low + 3.0}]
    lay::via1 $res_x $low
    lappend reach(cascodep,o1$side) $res_x

    lay::place $capacitor $cap_x $cap_y($side)

    # Take each bottom plate from the load row's output track, which already runs closest to the capacitors
    set tab $level(load2,out$side)
    lappend reach(load2,out$side) $tab_x
    lay::via2 $tab_x $tab
    set plate_y [expr {max($tab, $cap_y($side) - $size / 2.0 + 1.0)}]
    if {$plate_y > $tab} {
        lay::wire metal3 0.5 $tab_x $tab $tab_x $plate_y
    }
    lay::wire metal3 0.5 $tab_x $plate_y [expr {$plate_left + 0.5}] $plate_y

    set z_x [expr {$plate_left - $jog}]
    lay::via1 $res_x $high
    lay::wire metal2 0.3 $res_x $high $z_x $high
    lay::via2 $z_x $high
    lay::via3 $z_x $high
    lay::rect metal3 [expr {$z_x - 0.3}] [expr {$high - 0.3}] [expr {$z_x + 0.3}] [expr {$high + 0.3}]
    lay::wire metal4 0.6 $z_x $high $z_x $cap_y($side)
    lay::wire metal4 0.6 $z_x $cap_y($side) $cap_x $cap_y($side)
}

# Join each net along its row, through its bus, to its port
foreach key [array names reach] {
    lassign [split $key ,] row name
    set net [lindex [split $name /] 0]
    set y $level($row,$name)
    set xs $reach($key)
    if {[info exists column($net)]} {
        lappend xs $column($net)
        lay::via2 $column($net) $y
        lappend spans($net) $y
    }
    set xs [lsort -real $xs]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    lay::wire metal2 0.3 [expr {max($x1, 0.15)}] $y $x2 $y
    if {[info exists edge($name)] && $edge($name) eq $row} {
        lay::pin $net metal2 0.0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
    }
}
foreach net {inp inn} {
    lappend spans($net) $height
}
foreach net {outp outn} {
    lappend spans($net) 0.0
}
foreach net [array names spans] {
    set ys [lsort -real $spans($net)]
    if {[llength $ys] > 1} {
        lay::wire metal3 0.4 $column($net) [lindex $ys 0] $column($net) [lindex $ys end]
    }
}

# Tap rails, joined on the left by the supply buses
foreach row $order {
    lassign $rowinfo($row) type center rowwidth rowlength down rail
    if {$type eq "n"} {
        lay::tap p 0.3 [expr {$width - 0.3}] $rail
        set net vss
    } else {
        lay::tap n 0.3 [expr {$width - 0.3}] $rail
        set net vdd
    }
    lay::rect metal1 0.3 [expr {$rail - 0.3}] [expr {$width - 0.3}] [expr {$rail + 0.3}]
    lay::rect metal2 0.0 [expr {$rail - 0.4}] [expr {$width - 0.3}] [expr {$rail + 0.4}]
    lay::rect via1 0.6 [expr {$rail - 0.13}] [expr {$width - 0.6}] [expr {$rail + 0.13}]
    lay::via2 $column($net) $rail
    lappend rails($net) $rail
}
lappend rails(vdd) $level(cascoden,vdd)
foreach net {vss vdd} {
    set ys [lsort -real $rails($net)]
    lay::wire metal3 0.6 $column($net) [lindex $ys 0] $column($net) [lindex $ys end]
}
lay::via2 $column(vdd) $level(cascoden,vdd)

# N-well over the PMOS rows
set well_bottom [expr {[lindex $rowinfo(load2) 5] - 0.7}]
lassign $rowinfo(sourcep) type center
set well_top [expr {$level(sourcep,pcm/gate) + 0.5}]
lay::rect nwell 0.0 $well_bottom $width $well_top

# Ports in the schematic's order
foreach net {inp inn} {
    lay::pin $net metal3 [expr {$column($net) - 0.2}] [expr {$height - 0.6}] [expr {$column($net) + 0.2}] $height
}
foreach net {outp outn} {
    lay::pin $net metal3 [expr {$column($net) - 0.2}] 0.0 [expr {$column($net) + 0.2}] 0.6
}
set rail [lindex $rowinfo(stage2) 5]
lay::pin vss metal2 0.0 [expr {$rail - 0.4}] 0.6 [expr {$rail + 0.4}]
set rail [lindex $rowinfo(load2) 5]
lay::pin vdd metal2 0.0 [expr {$rail - 0.4}] 0.6 [expr {$rail + 0.4}]

lay::write ota
