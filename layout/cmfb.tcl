# CMFB layout

source [file join [file dirname [info script]] devices.tcl]

lay::start cmfb

set width 54.0
set pitch 2.8
set nmos_y 14.4
set pmos_y 4.4
set nmos [lay::device sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15 nf 1 guard 0 botc 0]
set pmos [lay::device sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1 guard 0 topc 0]

# Signal tracks between the two switch rows
set signals {outp outn vcm vbp cmc xap xan xbp xbn ap an bp bn}
foreach net $signals {
    set track($net) [expr {5.3 + 0.7 * [lsearch $signals $net]}]
}
set track(c1) 15.6
set track(c2) 16.3
set track(rst) 17.0
set track(c1b) 3.5
set track(c2b) 2.8
set track(rstb) 2.1

# Transmission gates, one column each: two plates, NMOS gate, PMOS gate
set gates {
    {xap outp c1 c1b} {xbp outp c2 c2b} {xan outn c1 c1b} {xbn outn c2 c2b}
    {xap vcm c2 c2b} {xbp vcm c1 c1b} {xan vcm c2 c2b} {xbn vcm c1 c1b}
    {ap cmc c1 c1b} {bp cmc c2 c2b} {an cmc c1 c1b} {bn cmc c2 c2b}
    {ap vbp c2 c2b} {bp vbp c1 c1b} {an vbp c2 c2b} {bn vbp c1 c1b}
    {cmc vbp rst rstb}
}

# Draw each gate with its plate and clock wiring
set slot 0
foreach gate $gates {
    lassign $gate first second ngate pgate
    set x [expr {1.8 + $pitch * $slot}]
    lay::place $nmos $x $nmos_y
    lay::place $pmos $x $pmos_y

    foreach net [list $first $second] side {-1 1} {
        set y $track($net)
        set inner [expr {$x + $side * 0.105}]
        set middle [expr {$x + $side * 0.205}]
        set outer [expr {$x + $side * 0.335}]
        set edge [expr {$x + $side * 0.435}]
        lay::rect metal1 $inner [expr {$y - 0.16}] $outer $nmos_y
        lay::rect metal1 $middle $pmos_y $edge [expr {$y + 0.16}]
        lay::via1 [expr {$x + $side * 0.27}] $y
        lappend reach($net) [expr {$x + $side * 0.27}]
    }

    lay::rect metal1 [expr {$x - 0.145}] [expr {$nmos_y + 0.4}] [expr {$x + 0.145}] [expr {$track($ngate) + 0.16}]
    lay::via1 $x $track($ngate)
    lappend reach($ngate) $x
    lay::rect metal1 [expr {$x - 0.155}] [expr {$pmos_y - 0.45}] [expr {$x + 0.155}] [expr {$track($pgate) - 0.16}]
    lay::via1 $x $track($pgate)
    lappend reach($pgate) $x
    incr slot
}

# Supply rails with their taps
lay::rect nwell 0.0 -0.2 $width 9.3
lay::tap n 0.3 [expr {$width - 0.3}] 0.5
lay::rect metal1 0.3 0.1 [expr {$width - 0.3}] 0.9
lay::rect metal2 0.0 0.0 $width 1.0
lay::rect via1 0.6 0.37 [expr {$width - 0.6}] 0.63
lay::tap p 0.3 [expr {$width - 0.3}] 18.2
lay::rect metal1 0.3 17.8 [expr {$width - 0.3}] 18.6
lay::rect metal2 0.0 17.7 $width 18.7
lay::rect via1 0.6 18.07 [expr {$width - 0.6}] 18.33

# Sampling and holding capacitors above the switches
set plate_bottom 20.2
set cursor 0.3
foreach {top bottom size} {cmc outp 7 ap xap 4.8 bp xbp 4.8 bn xbn 4.8 an xan 4.8 cmc outn 7} {
    set cell [lay::device sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set half [expr {$size / 2.0}]
    set x [expr {$cursor + $half + 0.93}]
    set y [expr {$plate_bottom + $half + 0.2}]
    lay::place $cell $x $y

    set bottom_x [expr {$x + $half + 0.5}]
    lay::wire metal3 0.5 $bottom_x [expr {$plate_bottom + 0.5}] $bottom_x $track($bottom)
    lay::via2 $bottom_x $track($bottom)
    lappend reach($bottom) $bottom_x

    set top_x [expr {$x - $half}]
    set via_y [expr {$plate_bottom - 1.5}]
    lay::wire metal4 0.6 $top_x $y $top_x $via_y
    lay::via3 $top_x $via_y
    lay::wire metal3 0.5 $top_x $via_y $top_x $track($top)
    lay::via2 $top_x $track($top)
    lappend reach($top) $top_x

    set cursor [expr {$cursor + $size + 3.46}]
}

# Run each track only as far as its vias and port
foreach net {outp outn vcm vbp cmc} {
    lappend reach($net) $width
}
foreach net {c1 c2 rst c1b c2b rstb} {
    lappend reach($net) 0.0
}
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    lay::wire metal2 0.3 [expr {max([lindex $xs 0] - 0.2, 0.15)}] $track($net) \
        [expr {min([lindex $xs end] + 0.2, $width - 0.15)}] $track($net)
}

# Ports in the schematic's order
foreach net {outp outn vcm cmc} {
    lay::pin $net metal2 [expr {$width - 0.6}] [expr {$track($net) - 0.15}] $width [expr {$track($net) + 0.15}]
}
foreach net {c1 c1b c2 c2b rst rstb} {
    lay::pin $net metal2 0.0 [expr {$track($net) - 0.15}] 0.6 [expr {$track($net) + 0.15}]
}
lay::pin vbp metal2 [expr {$width - 0.6}] [expr {$track(vbp) - 0.15}] $width [expr {$track(vbp) + 0.15}]
lay::pin vdd metal2 0.0 0.0 $width 1.0
lay::pin vss metal2 0.0 17.7 $width 18.7

lay::write cmfb
