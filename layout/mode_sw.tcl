# mode_sw layout

# Remove cells of an earlier run, because magic loads a cell from disk in place of drawing it.
foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
load mode_sw -silent
drc off

# paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# metal1 to metal2 via with its landing pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal2 to metal3 via with its landing pads
# The metal2 pad reaches past the via along the metal2 line only, to clear its neighbours.
proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal3 to metal4 via with its landing pads
proc via3 {x y} {
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# tap strip (kind n or p) with local interconnect and metal1 over its contact
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsubstratendiff" : "psubstratepdiff"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    rect locali [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    rect $contact $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# generate each device once and keep the name of its cell
proc device_cell {type args} {
    global cells
    set key "$type $args"
    if {![info exists cells($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$type scratch {*}$args
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $cells($key)
}

# place a generated cell with its origin at x, y
proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# channel tracks on metal3, one for each net
set track_nets {vss vc3 vcb n3 nb sh lgi donen lg lgn done low_gain vdd}
foreach net $track_nets {
    set track_y($net) [expr {0.7 * [lsearch $track_nets $net]}]
    set track_x($net) {}
}

# run a metal2 line from y to the net's track
proc to_track {x y net} {
    global track_y track_x
    rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $track_y($net)
    via2 $x $track_y($net)
    lappend track_x($net) $x
}

# logic rows
# PMOS above the channel with their gates at the bottom, NMOS below it with
# their gates at the top. Each gate pad is carried left on metal1 to its own
# metal2 line, the drain strip on the right takes the other, and the source
# strip on the left runs to the row's rail.
set vss_rail {-7.4 -6.9}
set vdd_rail {16.1 16.6}
set pmos_gate 11.0
set nmos_gate -1.0

# name, width, gate net, drain net, source net
set pmos {
    MNAP1 1 low_gain lgn vdd   MNAP2 1 done lgn vdd   MILP 2 lgn lg vdd
    MPB 4 lg nb vdd            MP3 4 lgn n3 vdd       MIDP 4 done donen vdd
    MLIP 1 low_gain lgi vdd    MSAP1 1 done sh vdd    MSAP2 1 lgi sh vdd
}
set nmos {
    MNAN2 1 done na vss        MNAN1 1 low_gain lgn na   MILN 1 lgn lg vss
    MNB 2 lg vcb vss           MN3 2 lgn vc3 vss         MIDN 2 done donen vss
    MLIN 1 low_gain lgi vss    MSAN2 1 lgi sa vss        MSAN1 1 done sh sa
}

set x 1.0
foreach {name w gate drain source} $pmos {
    set cell [device_cell sky130_fd_pr__pfet_01v8 w $w l 0.15 nf 1 m 1 guard 0 topc 0 botc 1]
    set y [expr {$pmos_gate + $w / 2.0 + 0.225}]
    place $cell $x $y
    set strip_low [expr {$y - $w / 2.0 + 0.18}]
    set gate_y [expr {$pmos_gate + 0.085}]
    rect metal1 [expr {$x - 0.335}] [expr {$y + $w / 2.0}] [expr {$x - 0.105}] [lindex $vdd_rail 0]
    rect metal1 [expr {$x - 0.96}] $pmos_gate [expr {$x + 0.145}] [expr {$pmos_gate + 0.17}]
    via1 [expr {$x - 0.8}] $gate_y
    to_track [expr {$x - 0.8}] $gate_y $gate
    via1 [expr {$x + 0.22}] [expr {$strip_low + 0.16}]
    to_track [expr {$x + 0.22}] [expr {$strip_low + 0.16}] $drain
    set x [expr {$x + 2.0}]
}
set pmos_right [expr {$x - 1.5}]

# A stack's lower device sits left of its upper one, joined on metal1 at the strip ends.
set x 1.5
foreach {name w gate drain source} $nmos {
    set cell [device_cell sky130_fd_pr__nfet_01v8 w $w l 0.15 nf 1 m 1 guard 0 topc 1 botc 0]
    set y [expr {$nmos_gate - $w / 2.0 - 0.205}]
    place $cell $x $y
    set strip_low [expr {$y - $w / 2.0 - 0.155}]
    set strip_high [expr {$y + $w / 2.0 - 0.155}]
    if {$source eq "vss"} {
        rect metal1 [expr {$x - 0.335}] [lindex $vss_rail 1] [expr {$x - 0.105}] $strip_low
    }
    rect metal1 [expr {$x - 0.96}] [expr {$nmos_gate - 0.17}] [expr {$x + 0.145}] $nmos_gate
    via1 [expr {$x - 0.8}] [expr {$nmos_gate - 0.085}]
    to_track [expr {$x - 0.8}] [expr {$nmos_gate - 0.085}] $gate
    if {$drain in {na sa}} {
        rect metal1 [expr {$x + 0.105}] $strip_low [expr {$x + 1.885}] [expr {$strip_low + 0.3}]
    } else {
        via1 [expr {$x + 0.22}] [expr {$strip_high - 0.16}]
        to_track [expr {$x + 0.22}] [expr {$strip_high - 0.16}] $drain
    }
    set x [expr {$x + 2.0}]
}
set nmos_right [expr {$x - 1.5}]

# rails with their taps, each taken to its track at the left
rect metal1 -1.2 [lindex $vss_rail 0] $nmos_right [lindex $vss_rail 1]
tap p -1.0 -7.235 [expr {$nmos_right - 0.3}] -7.065
via1 -1.0 -7.15
to_track -1.0 -7.15 vss
rect metal1 -1.7 [lindex $vdd_rail 0] $pmos_right [lindex $vdd_rail 1]
tap n -1.3 16.265 [expr {$pmos_right - 0.3}] 16.435
rect nwell -2.3 10.55 [expr {$pmos_right + 0.4}] 17.1
via1 -1.5 16.35
to_track -1.5 16.35 vdd

# resistors below the channel, each end on a metal2 line to its track
# The bottom end is carried right on metal1 to a line beside the body.
proc resistor {type x half args} {
    set cell [device_cell $type {*}$args guard 0]
    set yc [expr {-0.98 - $half}]
    place $cell $x $yc
    return [list [expr {$yc + $half - 1.07}] [expr {$yc - $half + 1.07}]]
}
proc bottom_to_track {x y net} {
    rect metal1 $x [expr {$y - 0.16}] [expr {$x + 0.86}] [expr {$y + 0.16}]
    via1 [expr {$x + 0.7}] $y
    to_track [expr {$x + 0.7}] $y $net
}

# switched cascode gate resistors
foreach {name x top bottom} {RVB 24.5 nb vcb RV3 26.5 n3 vc3} {
    lassign [resistor sky130_fd_pr__res_high_po_0p69 $x 2.98 w 0.69 l 1.8] yt yb
    via1 $x $yt
    to_track $x $yt $top
    bottom_to_track $x $yb $bottom
}

# gate shunt above the logic
# The MIM's top plate is the gate. Its bottom plate (nsh) meets the resistor
# and the bleed on one short metal3 strip, and the switch sits at the
# resistor's lower end, so the shunt nodes stay small: in high gain their
# capacitance reaches the gate through the MIM.
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}
set shunt_cap [device_cell sky130_fd_pr__cap_mim_m3_1 w 15.5 l 15.5]
set full_cap [device_cell sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set shunt_x 8.5
set shunt_y 28.0
place $shunt_cap $shunt_x $shunt_y
set rsh_length 7
set rsh_half [expr {$rsh_length / 2.0 + 2.15}]
set rsh_y [expr {35.65 - $rsh_half}]
set rsh_low [expr {$rsh_y - $rsh_half + 1.07}]
set cell [device_cell sky130_fd_pr__res_generic_po w 1 l $rsh_length guard 0]
place $cell 19.0 $rsh_y
stack 19.0 35.3
rect metal3 17.0 35.13 24.17 35.93

# switch with its own tap, the drain joined to the resistor's lower end
set cell [device_cell sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0]
place $cell 21.2 24.0
rect metal1 19.0 [expr {$rsh_low - 0.17}] 21.095 [expr {$rsh_low + 0.17}]
rect psubstratepdiff 22.40 21.3 22.74 26.3
rect psc 22.485 21.4 22.655 26.2
rect locali 22.485 21.32 22.655 26.28
rect viali 22.485 21.4 22.655 26.2
rect metal1 22.425 21.34 22.715 26.26
rect metal1 21.305 25.9 22.715 26.2
stack 22.57 23.5
rect metal3 22.4 23.33 36.2 23.67
rect metal1 20.14 26.535 21.345 26.705
via1 20.3 26.62
to_track 20.3 26.62 sh

# bleed, eight segments in series from nsh to vss, joined at alternate ends
set segments 8
set segment_l [expr {108.0 / $segments}]
for {set k 0} {$k < $segments} {incr k} {
    set x [expr {24.0 + 1.5 * $k}]
    set cell [device_cell sky130_fd_pr__res_high_po_0p35 w 0.35 l $segment_l guard 0]
    place $cell $x $shunt_y
    set half [expr {$segment_l / 2 + 2.08}]
    set yt [expr {$shunt_y + $half - 1.07}]
    set yb [expr {$shunt_y - $half + 1.07}]
    if {$k < $segments - 1} {
        set y [expr {$k % 2 == 0 ? $yb : $yt}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 1.66}] [expr {$y + 0.16}]
    }
}
stack 24.0 35.3
stack 34.5 35.3
rect metal3 34.33 35.13 36.2 35.47

# cascode gate MIMs, bottom plates on vss
set vcb_x 51.93
set vc3_x 85.93
place $full_cap $vcb_x 35.0
place $full_cap $vc3_x 35.0
rect metal3 [expr {$vcb_x + 15.9}] 19.8 [expr {$vc3_x - 15.9}] 50.2
foreach {net x} [list vcb [expr {$vcb_x - 14.75}] vc3 [expr {$vc3_x - 14.75}] vss [expr {$vcb_x + 15.67}]] {
    rect metal4 [expr {$x - 0.25}] $track_y($net) [expr {$x + 0.25}] 20.8
    via3 $x $track_y($net)
    lappend track_x($net) $x
}

# replica sleep switch and core switch
# Units of eight 5 um fingers, C for MSC and R for MSR, one row on a common
# centroid with a two-finger dummy at each end. Sources on the vss strap, drains
# on csw and rsw straps sized for 6.25, 5 and 1.25 mA. MSC gates join on
# metal1 above the row (vdd), MSR gates below it (donen).
# The rsw strap is a quarter of the csw strap's width, so that the two
# straps, fed from the same end, keep the source networks at 1:4 too.
set pattern D[string repeat CCRCC 5]D
set row_y -11.5
set strap [dict create vss {-2.35 -0.75} csw {-0.45 1.15} rsw {1.45 1.85}]
set unit [device_cell sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 8 m 1 guard 0 topc 1 botc 1 min_allc 0 viagate 0]
set dummy [device_cell sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 m 1 guard 0 topc 1 botc 1 min_allc 0 viagate 0]
set x -3.0
foreach letter [split $pattern ""] {
    set nf [expr {$letter eq "D" ? 2 : 8}]
    set width [expr {0.48 * $nf + 0.29}]
    set centre [expr {$x + $width / 2}]
    place [expr {$letter eq "D" ? $dummy : $unit}] $centre $row_y

    # join the gate pads at both ends with poly and local interconnect
    set p1 [expr {$x + 0.22}]
    set p2 [expr {$x + $width - 0.22}]
    foreach s {1 -1} {
        rect poly $p1 [expr {$row_y + 2.61 * $s}] $p2 [expr {$row_y + 2.94 * $s}]
        rect locali $p1 [expr {$row_y + 2.69 * $s}] $p2 [expr {$row_y + 2.86 * $s}]
    }
    switch $letter {
        C { rect viali [expr {$p1 + 0.05}] [expr {$row_y + 2.69}] [expr {$p2 - 0.05}] [expr {$row_y + 2.86}] }
        R { rect viali [expr {$p1 + 0.05}] [expr {$row_y - 2.86}] [expr {$p2 - 0.05}] [expr {$row_y - 2.69}] }
    }

    # take each strip to its strap
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + 0.145 + 0.48 * $i}]
        if {$letter eq "D"} {
            rect locali [expr {$sx - 0.085}] [expr {$row_y - 2.86}] [expr {$sx + 0.085}] [expr {$row_y - 2.4}]
            set net vss
        } elseif {$i % 2 == 0} {
            set net vss
        } else {
            set net [expr {$letter eq "C" ? "csw" : "rsw"}]
        }
        rect metal1 [expr {$sx - 0.13}] [expr {$row_y - 2.5}] [expr {$sx + 0.13}] [expr {$row_y + 2.5}]
        lassign [dict get $strap $net] y0 y1
        set t0 [expr {max($y0 - 0.15, -2.5) + $row_y}]
        set t1 [expr {min($y1 + 0.15, 2.5) + $row_y}]
        rect m2contact [expr {$sx - 0.13}] [expr {$t0 + 0.085}] [expr {$sx + 0.13}] [expr {$t1 - 0.085}]
        rect metal2 [expr {$sx - 0.14}] $t0 [expr {$sx + 0.14}] $t1
        rect m3contact [expr {$sx - 0.14}] [expr {$row_y + $y0 + 0.06}] [expr {$sx + 0.14}] [expr {$row_y + $y1 - 0.06}]
    }
    set x [expr {$x + $width + 0.27}]
}
set row_right [expr {$x - 0.27}]

# straps, gate lines and the row's tap
dict for {net ys} $strap {
    lassign $ys y0 y1
    rect metal3 [expr {$net eq "vss" ? -4.3 : -2.8}] [expr {$row_y + $y0}] [expr {$row_right + 1.0}] [expr {$row_y + $y1}]
}
rect metal1 -5.2 [expr {$row_y + 2.66}] $row_right [expr {$row_y + 3.10}]
rect metal1 -6.2 [expr {$row_y - 3.10}] $row_right [expr {$row_y - 2.66}]
via1 -5.0 [expr {$row_y + 2.88}]
to_track -5.0 [expr {$row_y + 2.88}] vdd
via1 -6.0 [expr {$row_y - 2.88}]
to_track -6.0 [expr {$row_y - 2.88}] donen
tap p -3.0 [expr {$row_y - 3.65}] [expr {$row_right - 0.3}] [expr {$row_y - 3.48}]
rect metal1 -4.3 [expr {$row_y - 3.71}] -3.0 [expr {$row_y - 3.42}]
via1 -4.0 [expr {$row_y - 3.565}]
via2 -4.0 [expr {$row_y - 3.565}]
rect metal3 -4.3 [expr {$row_y - 3.75}] -3.7 $track_y(vss)
lappend track_x(vss) -4.0

# draw the tracks over the span of their connections
foreach net $track_nets {
    set xs $track_x($net)
    if {$net in {low_gain done}} { lappend xs -6.3 }
    set y $track_y($net)
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.17}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.17}]
}

# label the ports on metal, in the schematic's order
proc port_label {name layer x y} {
    if {$layer eq "metal4"} { rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] }
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}
port_label vdd metal1 0.0 [expr {[lindex $vdd_rail 0] + 0.25}]
port_label vss metal1 0.0 [expr {[lindex $vss_rail 0] + 0.25}]
port_label low_gain metal3 -6.3 $track_y(low_gain)
port_label done metal3 -6.3 $track_y(done)
port_label gate metal4 [expr {$shunt_x - 4.0}] $shunt_y
port_label vcb metal4 $vcb_x 35.0
port_label vc3 metal4 $vc3_x 35.0
port_label rsw metal3 [expr {$row_right + 0.5}] [expr {$row_y + 1.65}]
port_label csw metal3 [expr {$row_right + 0.5}] [expr {$row_y + 0.35}]

select top cell
set bb [box values]
puts [format "mode_sw: %.2f x %.2f um" [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}] \
    [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}]]
writeall force
gds write mode_sw
quit -noprompt
