# rumba_front_top layout

# Remove cells of an earlier run, because magic loads a cell from disk in place of drawing it.
foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
drc off
gds noduplicates true
gds read ../rumba_front/rumba_front.gds

# Keep sar_cal's GDS as written, since Magic would drop the implants merged into it.
gds readonly true
gds read ../sar_cal/sar_cal.gds
gds readonly false
load rumba_front_top -silent

# internal units per um
box values 0 0 1um 1um
set unit [expr {double([lindex [box values] 2])}]

proc um {v} { return [format %.3fum $v] }

# paint a rectangle given in um
proc r {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# vertical and horizontal wires of a given width
proc wv {layer x y1 y2 w} { r $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc wh {layer y x1 x2 w} { r $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }

# one via between metal level and the level above, centred on x, y
# The pads are square and large enough for the minimum area of each metal. Each contact is drawn
# 10 nm over its minimum, since one rounded below it to an odd grid point writes no cut.
proc via {level x y} {
    set cut [dict get {1 m2contact 2 m3contact 3 via3 4 via4} $level]
    set half [dict get {1 0.14 2 0.15 3 0.17 4 0.6} $level]
    set pad [dict get {1 0.3 2 0.3 3 0.3 4 0.8} $level]
    r metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    r metal[expr {$level + 1}] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    r $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from one metal level to another at x, y
proc stack {from to x y} {
    for {set level [expr {min($from, $to)}]} {$level < max($from, $to)} {incr level} { via $level $x $y }
}

# bounding box of a cell in um
# A routed block's GDS gives its die as a boundary, which Magic keeps as FIXED_BBOX.
proc bounds {cell} {
    global unit
    load $cell
    select top cell
    set corners [box values]
    if {![catch {property FIXED_BBOX} fixed] && [llength $fixed] == 4} { set corners $fixed }
    set values {}
    foreach v $corners { lappend values [expr {$v / $unit}] }
    load rumba_front_top
    return $values
}

# centre and metal level of a cell's port, in the cell's um
proc pin {cell name} {
    global unit
    load $cell
    box 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    box grow c 1
    select area labels
    set layer [lindex [lindex [what -list] 1] 0 1]
    select clear
    load rumba_front_top
    return [list [expr {($x1 + $x2) / 2.0 / $unit}] [expr {($y1 + $y2) / 2.0 / $unit}] [string index $layer end]]
}

# place a cell with its origin at x, y
proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# ---- blocks
# sar_cal sits north of the analog cell across a channel of metal3 tracks.
lassign [bounds rumba_front] ax1 ay1 ax2 ay2
lassign [bounds sar_cal] sx1 sy1 sx2 sy2
set logic {iref low_gain en clk cmp done clk_cmp fast swap half code5 code4 code3 code2 code1 code0}
set block_pin {code0 code[0] code1 code[1] code2 code[2] code3 code[3] code4 code[4] code5 code[5]}
foreach net $logic {
    set name [expr {[dict exists $block_pin $net] ? [dict get $block_pin $net] : $net}]
    if {$net ni {iref low_gain}} { set at_sar($net) [pin sar_cal $name] }
    if {$net ne "clk"} { set at_front($net) [pin rumba_front $net] }
}

# channel tracks from south to north
set y [expr {$ay2 + 2.0}]
foreach net $logic {
    set track_y($net) [expr {$y + 0.15}]
    set y [expr {$y + 0.9}]
}
set channel_top [expr {$y + 2.0}]

# centre sar_cal's pins over the analog cell's logic pins
set sar_pins {}
set front_pins {}
foreach net $logic {
    if {[info exists at_sar($net)]} { lappend sar_pins [lindex $at_sar($net) 0] }
    if {[info exists at_front($net)]} { lappend front_pins [lindex $at_front($net) 0] }
}
set SX [expr {([tcl::mathfunc::min {*}$front_pins] + [tcl::mathfunc::max {*}$front_pins]) / 2 \
    - ([tcl::mathfunc::min {*}$sar_pins] + [tcl::mathfunc::max {*}$sar_pins]) / 2}]
set SX [expr {round($SX / 0.46) * 0.46}]
set SY [expr {round(($channel_top - $sy1) / 0.46) * 0.46}]
place rumba_front 0 0
place sar_cal $SX $SY

# ground ring outline, with room east of the analog cell for the vdd trunk
set gap 4.0
set ring 3.0
set trunk [expr {$ax2 + $gap}]
set x1 [expr {min($ax1, $SX + $sx1) - $gap - $ring}]
set x2 [expr {max($trunk + 0.8, $SX + $sx2) + $gap + $ring}]
set y1 [expr {$ay1 - $gap - $ring}]
set y2 [expr {$SY + $sy2 + $gap + $ring}]

# ---- channel
# sar_cal's pins come down on metal2, the analog cell's go up on metal4, so only tracks cross.
# Paint the vias after the tracks, since metal3 painted over a via3 breaks it.
set vias {}
foreach net $logic {
    set ends {}
    if {[info exists at_sar($net)]} {
        lassign $at_sar($net) px py
        set px [expr {$SX + $px}]
        wv metal2 $px $track_y($net) [expr {$SY + $py}] 0.28
        lappend vias 2 $px $track_y($net)
        lappend ends $px
    }
    if {[info exists at_front($net)]} {
        lassign $at_front($net) px py level
        wv metal4 $px [expr {$py - 0.3}] $track_y($net) 0.5
        lappend vias 3 $px $track_y($net)
        stack $level 4 $px $py
        lappend ends $px
    }
    set track_x1($net) [expr {[tcl::mathfunc::min {*}$ends] - 0.3}]
    set track_x2($net) [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]
}

# take the ports to the cell's edge: inputs west, outputs east
foreach net {iref low_gain en clk} { set track_x1($net) $x1 }
foreach net {done code5 code4 code3 code2 code1 code0} { set track_x2($net) $x2 }
foreach net $logic { wh metal3 $track_y($net) $track_x1($net) $track_x2($net) 0.3 }
foreach {level x y} $vias { via $level $x $y }

# ---- supplies
# vss ring on metal4, joined to the analog cell's vss strap on its east side
r metal4 $x1 $y1 $x2 [expr {$y1 + $ring}]
r metal4 $x1 [expr {$y2 - $ring}] $x2 $y2
r metal4 $x1 $y1 [expr {$x1 + $ring}] $y2
r metal4 [expr {$x2 - $ring}] $y1 $x2 $y2
lassign [pin rumba_front vss] vss_x
foreach y {40.0 200.0 360.0} { wh metal4 $y $vss_x $x2 4.0 }

# vdd trunk on metal5 from the analog cell's vdd strap up past sar_cal, and out east as the port
# The strap already meets metal5 11 um below the north edge, so the trunk starts on that metal.
lassign [pin rumba_front vdd] vdd_x
set vdd_y [expr {$ay2 - 11.0}]
wh metal5 $vdd_y $vdd_x $x2 3.0
wv metal5 $trunk $vdd_y [expr {$SY + $sy2}] 1.6

# sar_cal's metal5 straps: VSS west onto the ring, VDD east onto the trunk
# findlabel lands on the lowest strap of each net, and the same net repeats every 27.2 um upward.
foreach name {VSS VDD} x_end [list [expr {$x1 + $ring / 2}] $trunk] {
    set strap_y [lindex [pin sar_cal $name] 1]
    for {set y [expr {$SY + $strap_y}]} {$y < $SY + $sy2} {set y [expr {$y + 27.2}]} {
        wh metal5 $y [expr {min($x_end, $SX + $sx1 + 1)}] [expr {max($x_end, $SX + $sx2 - 1)}] 1.6
        if {$name eq "VSS"} { via 4 $x_end $y }
    }
}

# ---- bridges
# a metal5 patch over each pin pair's gap, as wide as the pads on either side: {pin pin width}
foreach {a b w} {gate g1 4.0 vcas g2 4.0 vcb g2b 4.0 vc3 g3 4.0 d3 d3_feed 3.2} {
    lassign [pin rumba_front $a] xa ya
    lassign [pin rumba_front $b] xb yb
    wh metal5 [expr {($ya + $yb) / 2}] $xa $xb $w
}

# ---- edge ports
# The analog cell's rf_in, vdd_rf, rf_out pins reach its edge, so each runs on straight to the cell's edge.
foreach {net width} {rf_in 3.0 vdd_rf 4.0} {
    lassign [pin rumba_front $net] x y level
    wh metal$level $y $x1 $x $width
}
lassign [pin rumba_front rf_out] x y level
wh metal$level $y $x $x2 4.0

# ---- ports
# label the ports on metal in the schematic's order
proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
set order {rf_in rf_out vdd_rf vdd vss iref en clk done code0 code1 code2 code3 code4 code5 low_gain s1 sdeg d2 core_feed}
foreach net $order {
    if {[info exists track_y($net)]} {
        set x [expr {$track_x1($net) == $x1 ? $x1 + 0.3 : $x2 - 0.3}]
        port_label $net metal3 $x $track_y($net)
    } elseif {$net eq "vdd"} {
        port_label vdd metal5 [expr {$x2 - 0.8}] $vdd_y
    } elseif {$net eq "vss"} {
        port_label vss metal4 [expr {$x1 + $ring / 2}] [expr {($y1 + $y2) / 2}]
    } else {
        lassign [pin rumba_front $net] x y level
        if {$net in {rf_in vdd_rf}} { set x [expr {$x1 + 0.5}] }
        if {$net eq "rf_out"} { set x [expr {$x2 - 0.5}] }
        if {$net in {s1 sdeg d2 core_feed}} {
            r metal$level [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        }
        port_label $net metal$level $x $y
    }
}

# write the cells, the GDS and the abstract
select top cell
writeall force
gds write rumba_front_top.gds
lef write rumba_front_top -hide
quit -noprompt
