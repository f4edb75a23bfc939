# cal_loads layout

# Remove cells of an earlier run, because magic loads a cell from disk in place of drawing it.
foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
load cal_loads -silent
drc off

proc um {v} { return [format %.3fum $v] }

# paint a rectangle given in um
proc r {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via array over an area, with both metals around it
proc via {cut x1 y1 x2 y2} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $cut]
    foreach metal $metals { r $metal [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}] }
    r $cut $x1 $y1 $x2 $y2
}

# p-tap strip with local interconnect and metal1 over its contact
proc tap {x1 y1 x2 y2} {
    r psubstratepdiff [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    r locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    r psc $x1 $y1 $x2 $y2
    r viali $x1 $y1 $x2 $y2
    r metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# generate a kit device once and return its cell
proc device {type args} {
    box 0 0 0 0
    magic::gencell sky130::$type scratch {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# resistor row
# One letter per unit, left to right: A R_L, B R_ref, F R_D, X dummy on vss.
# The row is mirror symmetric about its centre unit, an A, so every group has
# its centroid there. The mean squared distances from the centre agree within
# 0.7 %. Every unit is the same cell in the same orientation at one pitch, and
# the end dummies give the outer units their neighbours.
# half row, from the centre outward
set half BBFFBBFFBAFFBBFFBAFBFB
set pattern X[string reverse $half]A${half}X
set wanted {A 5 B 20 F 20 X 2}
foreach {letter count} $wanted {
    set found [llength [regexp -all -inline $letter $pattern]]
    if {$found != $count} { error "pattern holds $found of $letter, not $count" }
}
set pitch 4.0
set row_x 3.0
set slots [string length $pattern]
set unit [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 9.28 nx 1 guard 0]
for {set slot 0} {$slot < $slots} {incr slot} {
    place $unit [expr {$row_x + $slot * $pitch}] 0
}
set row_end [expr {$row_x + ($slots - 1) * $pitch}]
set centre [expr {$row_x + ($slots - 1) / 2 * $pitch}]

# tracks on metal3: name {bottom top}, above the row and below it
# vdd_rf and core_feed carry the core current of 5 mA and vdd and rep the replica
# current, all fed from the centre of the row. They are 6 and 4 um wide, which
# holds the shift of R_ref / R_L by their resistance under 0.1 % and of R_D / R_L
# near 0.3 %, about 1 mV of the core drain.
set track [dict create \
    link_top  {7.5 8.3} \
    ref       {9.0 9.8} \
    vdd_rf    {10.5 16.5} \
    vdd       {17.2 21.2} \
    link_bot  {-8.3 -7.5} \
    core_feed {-15.0 -9.0} \
    rep       {-19.7 -15.7}]
set ring_top 22.1
set ring_bottom -21.2

# name the net at the top and bottom end of every slot
array set net {}
for {set slot 0} {$slot < $slots} {incr slot} {
    switch -- [string index $pattern $slot] {
        A { set net($slot,top) vdd;    set net($slot,bottom) rep }
        F { set net($slot,top) vdd_rf; set net($slot,bottom) core_feed }
        X { set net($slot,top) vss;    set net($slot,bottom) vss }
    }
}

# chain R_ref from vdd through ten stages of two B units, left to right
# Links alternate between the bottom and the top ends, so each link runs on a
# short segment of its link track, and the last stage's top end is ref.
set chain {}
for {set slot 0} {$slot < $slots} {incr slot} {
    if {[string index $pattern $slot] eq "B"} { lappend chain $slot }
}
set nodes {vdd ref_1 ref_2 ref_3 ref_4 ref_5 ref_6 ref_7 ref_8 ref_9 ref}
set index 0
foreach slot $chain {
    set stage [expr {$index / 2}]
    set enter [lindex $nodes $stage]
    set leave [lindex $nodes [expr {$stage + 1}]]
    if {$stage % 2 == 0} {
        set net($slot,top) $enter; set net($slot,bottom) $leave
    } else {
        set net($slot,bottom) $enter; set net($slot,top) $leave
    }
    incr index
}

# drop metal2 from each contact to its track, or to the ring for a dummy
# A link net runs on the link track of its side, from its first unit to its last.
array set span {}
foreach side {top bottom} sign {1 -1} {
    for {set slot 0} {$slot < $slots} {incr slot} {
        set x [expr {$row_x + $slot * $pitch}]
        set name $net($slot,$side)
        via via1 [expr {$x - 0.8}] [expr {$sign * 4.85}] [expr {$x + 0.8}] [expr {$sign * 6.45}]
        if {$name eq "vss"} {
            set ring [expr {$sign > 0 ? $ring_top + 0.2 : $ring_bottom + 0.2}]
            r metal2 [expr {$x - 0.9}] [expr {$sign * 4.75}] [expr {$x + 0.9}] $ring
            via via1 [expr {$x - 0.8}] [expr {$ring - 0.3}] [expr {$x + 0.8}] [expr {$ring + 0.3}]
            continue
        }
        if {[string match ref_* $name]} {
            set key [expr {$sign > 0 ? "link_top" : "link_bot"}]
            lappend span($name) $x
            set link_of($name) $key
        } else {
            set key $name
        }
        lassign [dict get $track $key] low high
        set far [expr {$sign > 0 ? $high : $low}]
        r metal2 [expr {$x - 0.9}] [expr {$sign * 4.75}] [expr {$x + 0.9}] $far
        via via2 [expr {$x - 0.75}] [expr {$low + 0.12}] [expr {$x + 0.75}] [expr {$high - 0.12}]
        if {$name eq "ref"} { lappend ref_x $x }
    }
}

# draw the supply and load tracks over the row, and the link segments
foreach key {vdd_rf vdd core_feed rep} {
    lassign [dict get $track $key] low high
    r metal3 [expr {$row_x - 1.0}] $low [expr {$row_end + 1.0}] $high
}
foreach name [array names span] {
    lassign [dict get $track $link_of($name)] low high
    r metal3 [expr {[tcl::mathfunc::min {*}$span($name)] - 0.9}] $low [expr {[tcl::mathfunc::max {*}$span($name)] + 0.9}] $high
}

# draw the p-tap ring round the row and its tracks
set ring_left [expr {$row_x - 3.4}]
set ring_right [expr {$row_end + 3.4}]
tap $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.4}]
tap $ring_left $ring_top $ring_right [expr {$ring_top + 0.4}]
tap $ring_left $ring_bottom [expr {$ring_left + 0.4}] [expr {$ring_top + 0.4}]
tap [expr {$ring_right - 0.4}] $ring_bottom $ring_right [expr {$ring_top + 0.4}]

# MIM capacitors above the ring
# Four equal units in one orientation, left to right rep, rep, ref, ref, so both
# capacitors see the same neighbours mirrored. Each bottom plate joins the vdd
# track on metal3, and each top plate runs down on metal4 to its track, ref
# above the row and rep below it.
set mim [device sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2 nx 1 ny 1]
set mim_pitch 26.0
set mim_y [expr {$ring_top + 1.4 + 11.3}]
set vdd_top [lindex [dict get $track vdd] 1]
foreach offset {-1.5 -0.5 0.5 1.5} name {rep rep ref ref} {
    set x [expr {$centre + $offset * $mim_pitch}]
    place $mim $x $mim_y
    r metal3 [expr {$x - 12.03}] [expr {$vdd_top - 0.5}] [expr {$x + 12.03}] [expr {$mim_y - 10.0}]
    lassign [dict get $track $name] low high
    set strip [expr {$x - 0.73}]
    r metal4 [expr {$strip - 2.0}] $low [expr {$strip + 2.0}] $mim_y
    via via3 [expr {$strip - 1.8}] [expr {$low + 0.15}] [expr {$strip + 1.8}] [expr {$high - 0.15}]
    if {$name eq "ref"} { lappend ref_reach $strip }
}

# draw the ref track from the last R_ref stage to the ref capacitors
lassign [dict get $track ref] low high
set ref_left [expr {min([tcl::mathfunc::min {*}$ref_reach] - 2.1, [tcl::mathfunc::min {*}$ref_x] - 0.9)}]
set ref_right [expr {max([tcl::mathfunc::max {*}$ref_reach] + 2.1, [tcl::mathfunc::max {*}$ref_x] + 0.9)}]
r metal3 $ref_left $low $ref_right $high

# label the ports on metal, in the schematic's order
proc mid {key} {
    global track
    lassign [dict get $track $key] low high
    return [expr {($low + $high) / 2}]
}
# Set each label between two drops, off the via2 arrays.
set gap [expr {$centre + $pitch / 2}]
set pins [list \
    vdd       metal3 $gap [mid vdd] \
    vdd_rf    metal3 $gap [mid vdd_rf] \
    rep       metal3 $gap [mid rep] \
    ref       metal3 [expr {([lindex $ref_x 0] + [lindex $ref_x end]) / 2}] [mid ref] \
    core_feed metal3 $gap [mid core_feed] \
    vss       metal1 [expr {$ring_left + 0.2}] 0 ]
set n 1
foreach {name layer x y} $pins {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $n
    incr n
}

# write the cells and the GDS
select top cell
set bbox [box values]
puts [format "cal_loads: %.2f x %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}] \
    [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]]
writeall force
gds write cal_loads.gds
quit -noprompt
