# rumba_front layout

# route strips that the level above enters as lumped R and L, in um
# The s1, d2 and d3 pads sit on via stacks straight over their straps, so
# those strips have no length. sdeg's strip runs from the Rdeg top contact
# through the pad to the first Cdeg contact, d3_feed's from its pad to Cd3.
set strip_layer metal5
set s1_length 0.0
set s1_width 3.2
set d3_length 0.0
set d3_width 3.2
set d3_feed_length 3.5
set d3_feed_width 3.2
set sdeg_rdeg_length 2.4
set sdeg_cdeg_length 7.0
set sdeg_width 3.0

# Remove cells of an earlier run, because magic loads a cell from disk in place of drawing it.
foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
drc off
gds noduplicates true
foreach leaf {lna_core bias_dac cal_loads strongarm enable_sw mode_sw} {
    gds read ../$leaf/$leaf.gds
}
load rumba_front -silent

proc um {v} { return [format %.3fum $v] }

# paint a rectangle given in um
proc r {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via stack over an area from metal level low to level high
# Magic does not stack via4 on via3, so a stack up to metal5 puts via4 at the
# left of the area and via3 to its right: such an area is at least 1.9 um wide.
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        r metal$level $x1 $y1 $x2 $y2
    }
    set split [expr {$low <= 3 && $high == 5}]
    for {set level $low} {$level < $high} {incr level} {
        set cut [lindex {- via1 via2 via3 via4} $level]
        if {$level == 4} {
            set ym [expr {($y1 + $y2) / 2}]
            set left [expr {$split ? $x1 + 0.15 : $x1 + 0.32}]
            set right [expr {$split ? $x1 + 1.35 : $x2 - 0.32}]
            r via4 $left [expr {max($y1 + 0.2, $ym - 0.6)}] $right [expr {min($y2 - 0.2, $ym + 0.6)}]
        } elseif {$level == 3 && $split} {
            r via3 [expr {$x1 + 1.5}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
        } else {
            r $cut [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
        }
    }
}

# small metal3 to metal4 tap on a 0.4 um leaf track, centred on x, y
proc tap3 {x y} {
    r metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# metal4 to metal5 via at a point
proc v4 {x y} {
    r metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    r metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    r via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# vertical and horizontal wires of a given width
proc wv {layer x y1 y2 {w 0.5}} { r $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc wh {layer y x1 x2 {w 0.5}} { r $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }

# generate a kit device once and return its cell
proc device {type args} {
    global devices
    set key "$type $args"
    if {![info exists devices($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$type scratch {*}$args
        set devices($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $devices($key)
}

# place a cell with its origin at x, y, in an optional orientation
proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# MIM array geometry: capm centre of column i and row j, top plate half width,
# and the bottom plate strip of column i, for an array centred on cx, cy
proc mim_x {w nx cx i} { return [expr {$cx - ($nx * ($w + 3.06) - 1.2) / 2 + $w / 2 + 0.2 + $i * ($w + 3.06)}] }
proc mim_y {w ny cy j} { return [expr {$cy - ($ny * ($w + 1.6) - 1.2) / 2 + $w / 2 + 0.2 + $j * ($w + 1.6)}] }
proc mim_h {w ny cy} { return [expr {($ny * ($w + 1.6) - 1.2) / 2 + ($ny > 1 ? 0.6 : -0.2)}] }

# ---- leaves
set LX 51.2;  set LY 230.0
set MX 40.0;  set MY 330.0
set EX 36.0;  set EY 360.0
set BX 6.0;   set BY 420.0
set SX 175.0; set SY 440.0
set CX 60.0;  set CY 95.0
place lna_core $LX $LY
place mode_sw $MX $MY v
place enable_sw $EX $EY
place bias_dac $BX $BY
place strongarm $SX $SY
place cal_loads $CX $CY

# leaf pin positions in the cell
proc at {dx dy x y} { return [list [expr {$dx + $x}] [expr {$dy + $y}]] }
proc lna {x y} { global LX LY; return [at $LX $LY $x $y] }
proc msw {x y} { global MX MY; return [at $MX $MY $x [expr {-$y}]] }
proc esw {x y} { global EX EY; return [at $EX $EY $x $y] }
proc dac {x y} { global BX BY; return [at $BX $BY $x $y] }
proc arm {x y} { global SX SY; return [at $SX $SY $x $y] }
proc cal {x y} { global CX CY; return [at $CX $CY $x $y] }

# tap a leaf's supply on metal1 up to metal4 at a point clear of its metal2 and metal3
proc tap1 {x y} {
    r metal1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    tap3 $x $y
}

# narrow metal4 to metal5 via between close metal4 lines
proc v4s {x y} {
    r metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    r via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    r metal5 [expr {$x - 0.75}] [expr {$y - 0.75}] [expr {$x + 0.75}] [expr {$y + 0.75}]
}

# ---- passives
# Cdc is mirrored so that its bottom plate strip, rf_in, faces the west edge.
set cdc [device sky130_fd_pr__cap_mim_m3_2 w 28.58 l 28.58 nx 1 ny 6]
place $cdc 17.0 226.4 h
set cd3 [device sky130_fd_pr__cap_mim_m3_1 w 28.58 l 28.58 nx 3 ny 2]
set cd3_x 146.36; set cd3_y 193.3
place $cd3 $cd3_x $cd3_y
set cdeg_x 212.0; set cdeg_y 352.0
place $cd3 $cdeg_x $cdeg_y
set cvdd [device sky130_fd_pr__cap_mim_m3_1 w 28.58 l 28.58 nx 2 ny 3]
set cvdd_x 33.0; set cvdd_y 25.0
place $cvdd $cvdd_x $cvdd_y
set cfeed [device sky130_fd_pr__cap_mim_m3_1 w 28.87 l 28.87 nx 4 ny 3]
set cfeed_x 146.0; set cfeed_y 18.0
place $cfeed $cfeed_x $cfeed_y
set ccas_x 136.0; set ccas_y 261.5
place [device sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 1] $ccas_x $ccas_y
set cout_x 108.0; set cout_y 238.5
place [device sky130_fd_pr__cap_mim_m3_1 w 18 l 18 nx 1 ny 1] $cout_x $cout_y
set cst_x 105.0; set cst_y 256.0
place [device sky130_fd_pr__cap_mim_m3_1 w 8.7 l 8.7 nx 1 ny 1] $cst_x $cst_y

set rdeg [device sky130_fd_pr__res_generic_po w 30 l 20 guard 0]
foreach x {180.0 212.0 244.0 276.0} { place $rdeg $x 300.0 }
place [device sky130_fd_pr__res_generic_po w 10 l 2.07 guard 0] 212.0 215.0
place [device sky130_fd_pr__res_generic_po w 1 l 2.1 guard 0] 93.0 250.0
place [device sky130_fd_pr__res_high_po_0p69 w 0.69 l 63 guard 0] 20.0 354.0
place [device sky130_fd_pr__res_high_po_0p69 w 0.69 l 1.8 guard 0] 155.0 252.0
place [device sky130_fd_pr__res_generic_m1 w 10 l 80] 225.0 18.0
place [device sky130_fd_pr__res_generic_m1 w 2 l 160] 104.0 -29.5 90

# ---- rf_in, Cdc and the gate
r metal5 0.0 224.4 2.46 228.4
# The gate pad joins Cdc's top plate directly, so the gate line is the pad.
r metal5 28.0 224.4 39.5 228.4
r metal2 44.0 225.8 49.0 227.0
stack 2 5 44.0 225.0 46.8 227.8
r metal5 41.5 224.4 47.5 228.4

# join mode_sw's shunt MIM, enable_sw and Rb to Cdc's top plate
r metal5 32.0 299.5 44.0 302.5
v4 42.4 301.0
r metal5 29.61 317.0 32.61 357.3
r metal5 29.61 354.3 45.2 357.3
lassign [esw 8.4 -4.9] x y
tap3 $x $y
v4 $x [expr {$y + 1.3}]
r metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 1.3}]
r metal5 18.6 320.7 29.61 322.3
stack 1 5 18.6 320.7 21.4 322.3

# ---- cascode gate pads west and north of the core
# g2 and vcas
r metal2 44.6 241.16 49.0 241.6
stack 2 4 44.6 240.1 47.2 242.7
r metal4 44.6 240.1 46.6 252.4
v4 45.6 250.4
r metal5 43.1 248.4 48.1 252.4
r metal5 50.1 248.4 55.1 252.4
r metal5 55.1 248.9 124.3 251.9
v4 123.5 250.4
r metal5 124.3 248.9 156.4 251.9
stack 1 5 153.6 249.3 156.4 250.9
# g2b and vcb
r metal2 40.0 234.585 49.0 234.915
stack 2 4 40.0 233.5 42.6 236.1
r metal4 40.3 233.5 42.3 260.2
v4 41.3 258.2
r metal5 38.8 256.2 43.8 260.2
r metal5 45.8 256.2 50.8 260.2
r metal5 50.8 256.7 81.3 259.7
v4 80.5 258.2
r metal4 79.7 258.2 81.3 284.0
# g3 and vc3
r metal2 44.0 218.4 49.0 218.84
stack 2 4 44.0 217.3 46.6 219.9
r metal4 44.0 217.3 51.3 219.9
r metal4 49.8 217.3 51.3 268.0
v4 50.55 266.0
r metal5 48.05 264.0 53.05 268.0
r metal5 55.05 264.0 60.05 268.0
r metal5 60.05 264.5 115.3 267.5
v4 114.5 266.0
r metal4 113.7 266.0 115.3 284.0

# ---- inductor pads over the core straps
r metal5 72.0 227.65 84.0 230.85
stack 3 5 74.0 227.85 82.0 230.65
r metal5 72.0 237.65 84.0 240.85
stack 3 5 74.0 237.85 82.0 240.65

# ---- d3 strap, d3_feed pad and Cd3
r metal5 84.0 219.15 90.49 222.35
stack 3 5 84.5 219.35 90.3 222.15
r metal5 92.5 219.15 98.0 222.35
set cd3_contact [expr {98.0 + $d3_feed_length}]
r $strip_layer 98.0 [expr {220.75 - $d3_feed_width / 2}] $cd3_contact [expr {220.75 + $d3_feed_width / 2}]
v4 $cd3_contact 220.75
# join the other Cd3 columns beyond the strip
r metal5 $cd3_contact 219.15 216.0 222.35
foreach i {0 1 2} {
    v4 [mim_x 28.58 3 $cd3_x $i] 220.75
}
# Rd3 from d3_feed to core_feed
r metal5 208.0 216.3 216.0 222.35
stack 1 5 208.0 216.3 216.0 217.9
stack 1 4 211.0 212.0 213.4 213.8
r metal4 211.0 10.0 213.0 213.8
r metal3 211.0 80.5 213.0 85.5
r via3 211.2 80.7 212.8 85.3

# ---- Cd3 bottom plates and the core's vss, on one bar to the east trunk
foreach i {0 1 2} {
    set x [expr {[mim_x 28.58 3 $cd3_x $i] + 14.29 + 1.4}]
    r metal4 [expr {$x - 0.26}] 157.4 [expr {$x + 0.26}] 163.2
    v4 $x 158.2
}
r metal5 70.0 157.4 310.0 159.0
foreach x {70.0 80.0} {
    r metal1 $x 214.2 [expr {$x + 2.0}] 217.57
    stack 1 4 $x 212.6 [expr {$x + 2.0}] 214.6
    r metal4 $x 157.4 [expr {$x + 2.0}] 214.6
    v4 [expr {$x + 1.0}] 158.2
}
v4 308.0 158.2

# ---- output capacitor and drain damping
r metal3 90.49 237.65 96.5 240.85
stack 3 4 93.5 237.85 96.3 240.65
r metal4 93.5 237.65 100.0 240.85
r metal3 117.0 243.0 310.0 245.0
stack 1 4 92.2 247.0 93.8 248.6
r metal4 92.2 246.6 100.0 248.6
stack 1 4 92.2 251.3 93.8 252.9
r metal4 92.2 251.3 101.0 252.9
r metal4 109.76 260.0 110.28 279.0
r metal4 107.35 278.0 110.28 279.0
r metal4 107.35 278.0 107.85 280.0
# Ccas bottom plate to mode_sw's vc3 MIM strip, which is on vss
r metal4 151.43 276.3 151.91 278.5
r metal4 141.36 277.5 151.91 278.5
r metal4 141.36 277.5 141.84 280.0
# Rcas to vdd
stack 1 3 154.2 253.1 155.8 254.7
r metal3 154.2 253.5 304.0 254.5
stack 3 4 300.0 253.0 304.0 255.0

# ---- replica source Rsr
# Four straight rm5 pieces, 563.22 um in all, joined by three plain met5 jogs.
# Each U-turn jog counts 2.12 squares and the corner 0.56, so 4.8 squares
# (7.68 um at 1.6 um) make up the 356.8 squares of 570.9 um.
r metal3 86.5 231.35 88.0 232.25
r via3 86.6 231.45 87.9 232.15
r metal4 86.5 230.9 90.4 232.7
r via4 88.3 231.2 89.9 232.4
r metal5 86.5 231.0 91.0 232.6
r rm5 91.0 231.0 300.0 232.6
r metal5 300.0 231.0 301.6 235.8
r rm5 124.0 234.2 300.0 235.8
r metal5 122.4 234.2 124.0 239.0
r rm5 124.0 237.4 231.5 239.0
r metal5 231.5 237.4 233.1 239.0
r rm5 231.5 239.0 233.1 309.72
r metal5 231.5 309.72 233.1 312.1
r via4 231.7 310.3 232.9 311.5
r metal4 231.5 310.1 236.8 311.7
stack 1 4 234.0 310.1 236.8 312.0

# ---- degeneration: Rdeg, Rdegr, Cdeg and the sleep switches
# Rdeg1 and Rdeg2 bottoms on csw, Rdegr1 and Rdegr2 bottoms joined
r metal1 158.0 287.9 227.0 289.94
r metal1 229.0 287.9 291.0 289.94
# csw and rsw from mode_sw's straps
r metal3 150.77 340.35 160.0 341.95
stack 3 4 158.0 340.35 160.0 341.95
r metal4 158.0 287.9 160.0 341.95
stack 1 4 158.0 287.9 160.0 289.94
r metal3 150.77 339.65 153.0 340.05
r metal3 152.0 314.5 153.0 340.05
r metal3 152.0 314.5 277.0 315.5
stack 1 3 275.0 310.2 277.0 312.0
r metal3 275.0 310.2 277.0 315.5
# Cdeg bottoms to mode_sw's vss strap: the one vss point of both degenerations
r metal3 150.77 342.25 163.1 343.85
stack 3 4 161.5 342.25 163.1 343.85
r metal4 161.5 318.5 163.1 343.85
foreach i {0 1 2} {
    set x [expr {[mim_x 28.58 3 $cdeg_x $i] + 14.29 + 1.4}]
    r metal4 [expr {$x - 0.26}] 318.5 [expr {$x + 0.26}] 322.0
}
r metal4 161.5 318.5 258.86 320.8
# take that point up to the north vss strap, since the core current returns through it
r metal4 161.5 343.85 163.1 476.0
v4 162.3 476.0
# sdeg: Rdeg tops, the pad and Cdeg tops
r metal1 165.0 310.06 227.0 312.1
set rdeg_contact 311.1
stack 1 5 170.0 310.2 173.0 312.0
set sdeg_low [expr {$rdeg_contact + $sdeg_rdeg_length}]
set cdeg_contact [expr {$sdeg_low + 4.0 + $sdeg_cdeg_length}]
r $strip_layer [expr {171.5 - $sdeg_width / 2}] $rdeg_contact [expr {171.5 + $sdeg_width / 2}] [expr {$cdeg_contact + 1.5}]
v4 171.5 $cdeg_contact
r metal5 173.0 $sdeg_low 178.0 [expr {$sdeg_low + 4.0}]
r metal5 165.0 376.0 258.0 379.0
foreach i {0 1 2} { v4 [mim_x 28.58 3 $cdeg_x $i] 377.5 }
r metal5 170.0 324.5 173.0 379.0

# ---- vb: Rb, enable_sw, bias_dac and the core's replica gate
stack 1 5 18.6 385.7 21.4 387.3
r metal5 18.6 385.7 298.3 387.3
lassign [esw 9.8 -4.2] x y
tap3 $x $y
r metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] 386.5
v4 $x 386.5
lassign [dac 113.09 -3.9] x y
tap3 $x $y
r metal4 [expr {$x - 0.25}] 386.5 [expr {$x + 0.25}] $y
v4 $x 386.5
r metal2 90.49 225.18 298.5 225.5
stack 2 4 296.5 224.6 298.5 226.2
r metal4 296.5 224.6 298.5 387.3
v4 297.5 386.5

# ---- calibration loads
# rep from the core's replica drain strap to cal_loads and the comparator
lassign [cal 4.0 -17.7] x y
tap3 $x $y
r metal4 63.75 $y 64.25 273.0
tap3 64.0 236.7
v4 64.0 272.8
r metal5 63.2 272.0 154.3 273.6
v4 153.5 272.8
r metal4 153.25 272.8 153.75 435.0
v4 153.5 435.0
r metal5 153.5 434.2 165.3 435.8
lassign [arm -10.5 -7.0] x y
tap3 $x $y
r metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] 435.0
v4 $x 435.0
# ref from cal_loads to the comparator and the DAC copy
lassign [cal 175.0 9.4] x y
tap3 $x $y
r metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] 150.0
v4 $x 150.0
r metal5 $x 149.2 262.8 150.8
v4 262.0 150.0
r metal4 261.75 150.0 262.25 431.6
v4 262.0 431.6
lassign [arm 5.0 -8.4] x y
tap3 $x $y
v4 [expr {$x + 1.0}] $y
r metal5 90.2 430.8 262.8 432.4
lassign [dac 84.155 -12.6] x y
tap3 $x $y
r metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] 431.6
v4 $x 431.6
# vdd_rf and vdd of cal_loads
lassign [cal 6.6 13.5] x y
stack 3 5 [expr {$x - 1.3}] [expr {$y - 0.8}] [expr {$x + 1.3}] [expr {$y + 0.8}]
r metal5 0.0 106.5 [expr {$x + 1.3}] 110.5
lassign [cal 185.0 19.2] x y
stack 3 5 [expr {$x - 1.3}] [expr {$y - 0.8}] [expr {$x + 1.3}] [expr {$y + 0.8}]
r metal5 $x [expr {$y - 0.8}] 304.0 [expr {$y + 0.8}]
v4 302.0 $y
lassign [cal 13.3 19.2] x y
stack 3 5 [expr {$x - 1.3}] [expr {$y - 0.8}] [expr {$x + 1.3}] [expr {$y + 0.8}]
r metal5 [expr {$x - 1.3}] 61.2 [expr {$x + 1.3}] $y
# cal_loads vss from its east edge
r metal1 250.35 90.2 255.2 91.8
stack 1 5 252.4 90.2 255.2 91.8
r metal5 253.0 90.2 310.0 91.8
v4 308.0 91.0

# ---- Cvdd, Rvdd, Cfeed and Rfeed
r metal5 15.0 61.2 72.0 62.8
foreach i {0 1} { v4 [mim_x 28.58 2 $cvdd_x $i] 62.0 }
foreach i {0 1} {
    set x [expr {[mim_x 28.58 2 $cvdd_x $i] + 14.29 + 1.4}]
    r metal4 [expr {$x - 0.26}] -24.0 [expr {$x + 0.26}] -20.0
    v4 $x -23.2
}
r metal5 21.0 -24.0 65.0 -22.4
r metal1 20.2 -30.5 24.0 -28.5
stack 1 5 20.2 -30.3 23.0 -28.7
r metal5 20.2 -30.3 23.0 -22.4
r metal1 184.0 -30.5 187.8 -28.5
stack 1 5 185.0 -30.3 187.8 -28.7
r metal5 185.0 -32.0 187.8 -28.7
# Cfeed tops on core_feed, bottoms on feed_damp to Rfeed
r metal5 83.0 16.5 218.4 19.5
foreach i {0 1 2 3} { v4 [mim_x 28.87 4 $cfeed_x $i] 18.0 }
v4 212.0 18.0
r metal5 213.0 15.5 218.4 20.5
foreach i {0 1 2 3} {
    set x [expr {[mim_x 28.87 4 $cfeed_x $i] + 14.435 + 1.4}]
    r metal4 [expr {$x - 0.26}] 63.0 [expr {$x + 0.26}] 67.5
    v4 $x 66.7
}
r metal5 112.0 65.9 231.0 67.5
r metal1 220.0 58.0 230.0 60.5
stack 1 5 223.6 58.8 226.4 60.4
r metal5 223.6 58.8 226.4 67.5
r metal1 220.0 -31.0 230.0 -22.0
stack 1 5 223.6 -31.0 226.4 -29.4
r metal5 223.6 -32.0 226.4 -29.4

# ---- supply trunks and straps
r metal4 306.0 -36.0 310.0 478.0
r metal4 300.0 -36.0 304.0 470.5
r metal5 0.0 -36.0 310.0 -32.0
v4 308.0 -34.0
r metal5 0.0 467.5 304.0 470.5
v4 302.0 469.0
r metal5 0.0 474.0 310.0 478.0
v4 308.0 476.0

# bias_dac supplies
foreach local {8.0 16.0 24.0} {
    lassign [dac $local 49.32] x y
    tap1 $x $y
    v4s $x 468.4
    r metal4 [expr {$x - 0.25}] 468.4 [expr {$x + 0.25}] $y
}
foreach x {100.0 125.0} {
    r metal1 [expr {$x - 0.4}] 470.4 [expr {$x + 0.4}] 474.6
    stack 1 5 [expr {$x - 1.4}] 473.0 [expr {$x + 1.4}] 474.6
}
# strongarm supplies
r metal1 205.6 449.48 210.2 449.81
stack 1 4 208.6 448.85 210.2 450.45
r metal4 208.6 448.85 210.2 469.0
v4 209.4 469.0
r metal1 155.6 425.0 159.5 425.4
stack 1 4 155.6 424.4 157.2 426.0
r metal4 155.6 424.4 157.2 476.0
v4 156.4 476.0
# mode_sw supplies
foreach local {0.0 8.0 16.0} {
    lassign [msw $local 16.305] x y
    tap1 $x $y
}
r metal4 40.0 [expr {$y - 0.25}] 56.0 [expr {$y + 0.25}]
r metal4 47.9 $y 48.4 469.0
v4s 48.4 469.0
lassign [msw 0.0 -7.2] x y
tap1 $x $y
r metal4 39.75 $y 40.25 476.0
v4s 40.0 476.0
# enable_sw supplies, east of the gate branch so that no supply runs under it
r metal1 34.0 365.58 36.1 365.91
stack 1 4 34.0 365.0 35.6 366.5
r metal4 34.55 365.0 35.05 469.0
v4s 34.8 469.0
r metal1 34.0 350.0 36.0 351.0
stack 1 4 34.0 349.7 35.6 351.3
r metal4 34.55 336.95 35.05 351.3
r metal4 34.55 336.95 40.25 337.45

# ---- logic pins to the north edge
set north 480.0
set logic {}
foreach {name local} {code0 4.685 code1 11.665 code2 18.645 code3 25.625 code4 32.605 code5 40.865 half 49.125} {
    lassign [dac $local -12.6] x y
    tap3 $x $y
    r metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $north
    lappend logic $name $x
}
# enable_sw inputs
foreach {name local ly} {fast 6.0 -5.6 iref 21.2 -1.4 en 27.0 0.0} {
    lassign [esw $local $ly] x y
    tap3 $x $y
    r metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $north
    lappend logic $name $x
}
# en also drives the DAC
lassign [dac 128.445 -12.6] x y
tap3 $x $y
r metal4 [expr {$x - 0.25}] 380.0 [expr {$x + 0.25}] $y
v4 $x 380.0
lassign [esw 27.0 0.0] ex ey
v4 $ex 380.0
r metal5 $ex 379.2 $x 380.8
# iref_dac from enable_sw to the DAC
lassign [esw 24.5 -2.8] x y
tap3 $x $y
r metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] 374.0
v4 $x 374.0
r metal5 $x 373.2 74.0 374.8
v4 74.0 374.0
lassign [dac 68.0 -9.1] dx dy
tap3 74.0 $dy
r metal4 73.75 374.0 74.25 $dy
# mode_sw inputs
foreach {name local ly} {low_gain 10.0 7.7 done 12.5 7.0} {
    lassign [msw $local $ly] x y
    tap3 $x $y
    r metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $north
    lappend logic $name $x
}
# comparator
foreach {name local ly} {clk_cmp -7.0 0.0 swap 20.0 -3.5 cmp 29.5 -11.2} {
    lassign [arm $local $ly] x y
    tap3 $x $y
    r metal4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $north
    lappend logic $name $x
}

# ---- ports, in the schematic's order
array set pin {}
foreach {name x} $logic { set pin($name) [list metal4 $x [expr {$north - 0.3}]] }
array set pin {
    rf_in     {metal5 1.2 226.4}
    rf_out    {metal3 309.5 244.0}
    vdd_rf    {metal5 0.5 108.5}
    vdd       {metal4 302.0 300.0}
    vss       {metal4 308.0 300.0}
    s1        {metal5 78.0 229.25}
    sdeg      {metal5 175.5 315.5}
    d2        {metal5 78.0 239.25}
    core_feed {metal5 215.7 18.0}
    d3        {metal5 87.2 220.75}
    d3_feed   {metal5 95.2 220.75}
    gate      {metal5 35.7 226.4}
    g1        {metal5 44.5 226.4}
    vcas      {metal5 52.6 250.4}
    g2        {metal5 45.6 250.4}
    vcb       {metal5 48.3 258.2}
    g2b       {metal5 41.3 258.2}
    vc3       {metal5 57.55 266.0}
    g3        {metal5 50.55 266.0}
}
set order {rf_in rf_out vdd_rf vdd vss iref en fast swap clk_cmp half code0 code1 code2 code3 code4 code5
    cmp done low_gain s1 sdeg d2 core_feed d3 d3_feed gate g1 vcas g2 vcb g2b vc3 g3}
set n 1
foreach name $order {
    lassign $pin($name) layer x y
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $n
    puts [format "pin %-10s %-7s %8.2f %8.2f" $name $layer $x $y]
    incr n
}

# write the cells and the GDS
select top cell
set bbox [box values]
puts [format "rumba_front: %.2f x %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]]
writeall force
gds write rumba_front.gds
quit -noprompt
