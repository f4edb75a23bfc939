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
# The pads are square and large enough for the minimum area of each metal.
proc via {level x y} {
    set cut [dict get {1 m2contact 2 m3contact 3 via3 4 via4} $level]
    set half [dict get {1 0.13 2 0.14 3 0.16 4 0.6} $level]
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
proc bounds {cell} {
    global unit
    load $cell
    select top cell
    set values {}
    foreach v [box values] { lappend values [expr {$v / $unit}] }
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
set logic {cmp en clk done clk_cmp fast swap half code5 code4 code3 code2 code1 code0}
set block_pin {code0 code[0] code1 code[1] code2 code[2] code3 code[3] code4 code[4] code5 code[5]}
foreach net $logic {
    set name [expr {[dict exists $block_pin $net] ? [dict get $block_pin $net] : $net}]
    set at_sar($net) [pin sar_cal $name]
}
foreach net {iref en fast swap clk_cmp half code0 code1 code2 code3 code4 code5 cmp done low_gain vdd vss} {
    set at_front($net) [pin rumba_front $net]
}

# channel tracks from south to north: {net width}
# vss and vdd carry the analog cell's supply current, so their tracks are wide.
set tracks {vss 2.0 iref 0.3 low_gain 0.3 en 0.3 clk 0.3 cmp 0.3 done 0.3 clk_cmp 0.3
    fast 0.3 swap 0.3 half 0.3 code5 0.3 code4 0.3 code3 0.3 code2 0.3 code1 0.3 code0 0.3 vdd 2.0}
set y [expr {$ay2 + 2.0}]
foreach {net w} $tracks {
    set track_y($net) [expr {$y + $w / 2}]
    set track_w($net) $w
    set y [expr {$y + $w + 0.6}]
}
set channel_top [expr {$y + 2.0}]

# centre sar_cal's pins over the analog cell's logic pins
set sar_pins {}
set front_pins {}
foreach net $logic {
    lappend sar_pins [lindex $at_sar($net) 0]
    if {[info exists at_front($net)]} { lappend front_pins [lindex $at_front($net) 0] }
}
set SX [expr {([tcl::mathfunc::min {*}$front_pins] + [tcl::mathfunc::max {*}$front_pins]) / 2 \
    - ([tcl::mathfunc::min {*}$sar_pins] + [tcl::mathfunc::max {*}$sar_pins]) / 2}]
set SY [expr {$channel_top - $sy1}]
place rumba_front 0 0
place sar_cal $SX $SY

# ground ring outline
set gap 4.0
set ring 3.0
set x1 [expr {min($ax1, $SX + $sx1) - $gap - $ring}]
set x2 [expr {max($ax2, $SX + $sx2) + $gap + 8.0 + $ring}]
set y1 [expr {$ay1 - $gap - $ring}]
set y2 [expr {$SY + $sy2 + $gap + $ring}]

# ---- channel
# sar_cal's pins come down on metal2, the analog cell's go up on metal4, so only tracks cross.
foreach {net w} $tracks {
    set ends {}
    if {[info exists at_sar($net)]} {
        lassign $at_sar($net) px py
        set px [expr {$SX + $px}]
        wv metal2 $px $track_y($net) [expr {$SY + $py}] 0.28
        via 2 $px $track_y($net)
        lappend ends $px
    }
    if {[info exists at_front($net)]} {
        lassign $at_front($net) px py level
        wv metal4 $px $py $track_y($net) [expr {max($w, 0.6)}]
        via 3 $px $track_y($net)
        stack $level 4 $px $py
        lappend ends $px
    }
    set track_x1($net) [expr {[tcl::mathfunc::min {*}$ends] - 0.5}]
    set track_x2($net) [expr {[tcl::mathfunc::max {*}$ends] + 0.5}]
}

# take the ports to the ring's edge: inputs west, outputs and vdd east
foreach net {iref low_gain en clk vss} { set track_x1($net) $x1 }
foreach net {done code5 code4 code3 code2 code1 code0 vdd} { set track_x2($net) $x2 }
foreach {net w} $tracks { wh metal3 $track_y($net) $track_x1($net) $track_x2($net) $w }

# ---- supplies
# vss ring on metal4, joined to the vss track on the west side
r metal4 $x1 $y1 $x2 [expr {$y1 + $ring}]
r metal4 $x1 [expr {$y2 - $ring}] $x2 $y2
r metal4 $x1 $y1 [expr {$x1 + $ring}] $y2
r metal4 [expr {$x2 - $ring}] $y1 $x2 $y2
foreach dx {0.75 2.25} { via 3 [expr {$x1 + $dx}] $track_y(vss) }

# sar_cal's metal5 straps: VSS west onto the ring, VDD east onto a metal4 riser from the vdd track
set riser [expr {$SX + $sx2 + $gap}]
wv metal4 $riser $track_y(vdd) [expr {$SY + $sy2}] 1.6
foreach dx {-0.5 0.5} { via 3 [expr {$riser + $dx}] $track_y(vdd) }
# findlabel lands on the lowest strap of each net, and the same net repeats every 27.2 um upward.
foreach name {VSS VDD} x_end [list [expr {$x1 + $ring / 2}] $riser] {
    set strap_y [lindex [pin sar_cal $name] 1]
    for {set y [expr {$SY + $strap_y}]} {$y < $SY + $sy2} {set y [expr {$y + 27.2}]} {
        wh metal5 $y [expr {min($x_end, $SX + $sx1 + 1)}] [expr {max($x_end, $SX + $sx2 - 1)}] 1.6
        via 4 $x_end $y
    }
}

# ---- bridges
# A metal patch over each pin pair's gap, as wide as the narrower of the two pins allows.
foreach {a b} {gate g1 vcas g2 vcb g2b vc3 g3 d3 d3_feed} {
    lassign [pin rumba_front $a] xa ya level
    lassign [pin rumba_front $b] xb yb
    if {abs($xa - $xb) > abs($ya - $yb)} {
        wh metal$level [expr {($ya + $yb) / 2}] $xa $xb 2.0
    } else {
        wv metal$level [expr {($xa + $xb) / 2}] $ya $yb 2.0
    }
}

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
        set x [expr {$track_x1($net) == $x1 ? $x1 + 0.5 : $x2 - 0.5}]
        if {$net eq "vss"} { set x [expr {$x1 + $ring / 2}] }
        port_label $net [expr {$net eq "vss" ? "metal4" : "metal3"}] $x $track_y($net)
    } else {
        lassign [pin rumba_front $net] x y level
        r metal$level [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        port_label $net metal$level $x $y
    }
}

# write the cells, the GDS and the abstract
select top cell
writeall force
gds write rumba_front_top.gds
lef write rumba_front_top -hide
quit -noprompt
