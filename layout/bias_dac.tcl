# bias_dac layout

# Remove cells of an earlier run, because magic loads a cell from disk in place of drawing it.
foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
load bias_dac -silent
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
proc via2 {x y {along x}} {
    if {$along eq "x"} { set reach {0.185 0.14} } else { set reach {0.16 0.19} }
    lassign $reach rx ry
    rect metal2 [expr {$x - $rx}] [expr {$y - $ry}] [expr {$x + $rx}] [expr {$y + $ry}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# tap strip (kind n or p) with local interconnect and metal1 over its contact
# The tap and local interconnect run on past both ends of the contact only.
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsubstratendiff" : "psubstratepdiff"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    if {$x2 - $x1 > $y2 - $y1} { set along {1 0} } else { set along {0 1} }
    lassign $along ax ay
    rect $diff [expr {$x1 - 0.12 * $ax}] [expr {$y1 - 0.12 * $ay}] [expr {$x2 + 0.12 * $ax}] [expr {$y2 + 0.12 * $ay}]
    rect locali [expr {$x1 - 0.08 * $ax}] [expr {$y1 - 0.08 * $ay}] [expr {$x2 + 0.08 * $ax}] [expr {$y2 + 0.08 * $ay}]
    rect $contact $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# generate each device type once and keep the name of its cell
proc device_cell {type w l nf contact} {
    global cells
    set key "$type $w $l $nf $contact"
    if {![info exists cells($key)]} {
        box 0 0 0 0
        if {$contact eq "bottom"} { set gates {topc 0 botc 1} } else { set gates {topc 1 botc 0} }
        magic::gencell sky130::$type scratch w $w l $l nf $nf guard 0 {*}$gates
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

# PMOS unit array
# Each letter is one unit, top row first: B base, 5 to 0 the binary weights,
# H and G the upper and lower device of the half unit, P the MPD diode,
# C the vc bias units, T the start-up detector, D a dummy.
# Every group is point-symmetric about the array centre, and the pattern is
# ringed by a row and a column of dummies on every side.
set pattern {
    D4BBCBBP55BBC4P3BBBB5PBP555B5PBB
    555B5PBB45B55B521BPBBPBBB4BBPBBP
    B34B43BB34B542G0TH245B43BB34B43B
    PBBPBB4BBBPBBPB125B55B54BBP5B555
    BBP5B555PBP5BBBB3P4CBB55PBBCBB4D
}
set drain_net {B vb 5 x5 4 x4 3 x3 2 x2 1 x1 0 x0 H xs G xh C vc T det P pg D vdd}
set track_nets {vb x5 x4 x3 x2 x1 x0 xs xh vc det}
set strap_nets {x0 x1 x2 x3 x4 x5 xh vb det vc}

# check the unit count of every group
set wanted {B 68 5 32 4 16 3 8 2 4 1 2 0 1 H 1 G 1 C 4 T 1 P 20 D 2}
foreach {letter count} $wanted {
    set found [llength [regexp -all -inline $letter [join $pattern ""]]]
    if {$found != $count} { error "pattern holds $found of $letter, not $count" }
}

# set out the left straps, the array grid and the right straps
set vdd_strap 1.2
set pg_strap 2.4
set array_x 4.6
set array_y 9.1
set unit_pitch 3.0
set row_pitch 6.2
set rows [expr {[llength $pattern] + 2}]
set columns [expr {[string length [lindex $pattern 0]] + 2}]
set array_right [expr {$array_x + ($columns - 1) * $unit_pitch + 1.29}]
set strap_x0 [expr {$array_right + 1.2}]
foreach net $strap_nets {
    set strap_x($net) [expr {$strap_x0 + 1.0 * [lsearch $strap_nets $net]}]
}
set unit [device_cell sky130_fd_pr__pfet_01v8 5 2 1 bottom]

# draw each row of units
# The source strip is on the left of every unit and the drain strip on the right.
set strap_top {}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y + $row * $row_pitch}]
    set letters [string repeat D $columns]
    if {$row > 0 && $row < $rows - 1} {
        set letters "D[lindex $pattern [expr {$rows - 2 - $row}]]D"
    }
    array unset row_vias
    set first_gate ""
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$array_x + $column * $unit_pitch}]
        set letter [string index $letters $column]
        place $unit $x $y
        set drain [dict get $drain_net $letter]

        # connect the source to the vdd rail, or for the lower half device to xs
        if {$letter eq "G"} {
            lappend row_vias(xs) [expr {$x - 1.145}]
        } else {
            rect metal1 [expr {$x - 1.26}] [expr {$y + 2.68}] [expr {$x - 1.03}] [expr {$y + 2.84}]
        }

        # connect the drain to its track, the pg rail or the vdd rail
        switch -- $drain {
            pg { rect metal1 [expr {$x + 1.03}] [expr {$y - 2.525}] [expr {$x + 1.26}] [expr {$y - 2.32}] }
            vdd { rect metal1 [expr {$x + 1.03}] [expr {$y + 2.68}] [expr {$x + 1.26}] [expr {$y + 2.84}] }
            default { lappend row_vias($drain) [expr {$x + 1.145}] }
        }

        # tie a dummy gate to its source, and note the span of the pg rail
        if {$letter eq "D"} {
            rect metal1 [expr {$x - 1.26}] [expr {$y - 2.755}] [expr {$x - 0.98}] [expr {$y - 2.32}]
        } else {
            if {$first_gate eq ""} { set first_gate $x }
            set last_gate $x
        }
    }

    # draw the vdd rail with its n-tap over the row
    rect metal1 $vdd_strap [expr {$y + 2.84}] [expr {$array_right + 0.3}] [expr {$y + 3.17}]
    tap n [expr {$array_x - 1.0}] [expr {$y + 2.96}] [expr {$array_right - 0.3}] [expr {$y + 3.13}]
    if {$first_gate eq ""} continue

    # draw the pg rail and take it to the pg strap
    rect metal1 [expr {$first_gate - 0.98}] [expr {$y - 2.845}] [expr {$last_gate + 1.26}] [expr {$y - 2.525}]
    via1 $first_gate [expr {$y - 2.685}]
    rect metal2 [expr {$pg_strap - 0.2}] [expr {$y - 2.845}] $first_gate [expr {$y - 2.525}]
    set pg_top [expr {$y - 2.525}]

    # draw one metal2 track for each drain net of the row, with a via from every unit
    foreach net [array names row_vias] {
        set row_track [expr {$y - 2.2 + 0.47 * [lsearch $track_nets $net]}]
        foreach x $row_vias($net) { via1 $x $row_track }
        set left [expr {[tcl::mathfunc::min {*}$row_vias($net)] - 0.16}]
        if {[info exists strap_x($net)]} {
            set right $strap_x($net)
            via2 $right $row_track
            dict set strap_top $net $row_track
        } else {
            set right [expr {[tcl::mathfunc::max {*}$row_vias($net)] + 0.16}]
        }
        rect metal2 $left [expr {$row_track - 0.16}] $right [expr {$row_track + 0.16}]
    }
}
set array_top [expr {$array_y + ($rows - 1) * $row_pitch + 3.17}]

# periphery rows and channel
# PMOS devices sit above the channel with their gate contacts at the bottom, NMOS
# devices below it with their gate contacts at the top. Every terminal that is not
# on a rail reaches its net's metal3 track through a vertical metal2 line.
set channel {
    x0 x1 x2 x3 x4 x5 xh vb det vc
    {code0_n code1_n code2_n code3_n code4_n code5_n half_n hold}
    {code0_p code1_p code2_p code3_p code4_p code5_p half_p en_p}
    en_n iref pg vss ni nc
    {code0 code1 code2 code3 code4 code5 half en icopy}
}
set track_index 0
foreach track $channel {
    foreach net $track { set track_y($net) [expr {-0.7 * $track_index}] }
    incr track_index
}
set pmos_pad 1.1
set nmos_pad [expr {-0.7 * ($track_index - 1) - 1.1}]
set pmos_rail [expr {$pmos_pad + 0.32 + 4.0 + 0.16}]
set nmos_rail [expr {$nmos_pad - 0.275 - 16.0 - 0.16}]
array set channel_x {}

# run a metal2 line from y to the net's track and note the via there
proc to_track {x y net} {
    global track_y channel_x
    set end $track_y($net)
    if {$end < $y} { set low [expr {$end - 0.19}]; set high $y } else { set low $y; set high [expr {$end + 0.19}] }
    rect metal2 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
    via2 $x $end y
    lappend channel_x($net) $x
}

# place a periphery device at x and wire it, and return the x where the next may start
# Strips alternate source and drain from the left; with two fingers the drain is in the middle.
proc device {side type w l nf x source drain gate} {
    global pmos_pad nmos_pad pmos_rail nmos_rail
    set pitch [expr {$l + 0.29}]
    set x [expr {$x + $nf / 2.0 * $pitch + 0.145}]
    if {$side eq "p"} {
        set pad $pmos_pad
        set low [expr {$pad + 0.32}]
        set high [expr {$low + $w}]
        set strip_via [expr {$low + 0.16}]
        place [device_cell $type $w $l $nf bottom] $x [expr {$pad + $w / 2.0 + 0.14}]
    } else {
        set pad $nmos_pad
        set high [expr {$pad - 0.275}]
        set low [expr {$high - $w}]
        set strip_via [expr {$high - 0.16}]
        place [device_cell $type $w $l $nf top] $x [expr {$pad - $w / 2.0 - 0.12}]
    }

    # take each strip to its rail or its track
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $drain : $source}]
        if {$side eq "p" && $net eq "vdd"} {
            rect metal1 [expr {$strip - 0.115}] $high [expr {$strip + 0.115}] $pmos_rail
        } elseif {$side eq "n" && $net eq "vss"} {
            rect metal1 [expr {$strip - 0.115}] $nmos_rail [expr {$strip + 0.115}] $low
        } elseif {$side eq "n" && $net eq "mbs"} {
            rect metal1 [expr {$strip - 0.115}] [expr {$low - 0.8}] [expr {$strip + 0.115}] $low
        } else {
            via1 $strip $strip_via
            to_track $strip $strip_via $net
        }
    }

    # join the gate contacts and extend them past the last strip to the gate via
    set gate_x [expr {$x + $nf / 2.0 * $pitch + 0.5}]
    set reach [expr {max($l - 0.16, 0.17) / 2 + 0.06}]
    set first [expr {$x + (0.5 - $nf / 2.0) * $pitch - $reach}]
    rect metal1 $first [expr {$pad - 0.115}] [expr {$gate_x + 0.16}] [expr {$pad + 0.115}]
    via1 $gate_x $pad
    to_track $gate_x $pad $gate
    return [expr {$gate_x + 0.56}]
}

# place an inverter as a PMOS over an NMOS, and return the next x
proc inverter {x input output} {
    device p sky130_fd_pr__pfet_01v8 1 0.15 1 $x vdd $output $input
    device n sky130_fd_pr__nfet_01v8 0.5 0.15 1 $x vss $output $input
}

# bit slices: two inverters and the steering pair of each weight and of the half unit
set x 3.6
set slices {
    code0 x0 1 1  code1 x1 1 1  code2 x2 1 1  code3 x3 2 1
    code4 x4 2 2  code5 x5 4 2  half xh 1 1
}
foreach {code weight switch_w switch_nf} $slices {
    set x [inverter $x $code ${code}_n]
    set x [inverter $x ${code}_n ${code}_p]
    set x [device p sky130_fd_pr__pfet_01v8_lvt $switch_w 0.35 $switch_nf $x $weight vb ${code}_n]
    set x [device p sky130_fd_pr__pfet_01v8_lvt $switch_w 0.35 $switch_nf $x $weight vss ${code}_p]
}

# start-up detector, vb clamp and MB
set x [inverter $x det hold]
set x [device n sky130_fd_pr__nfet_01v8 0.42 0.15 1 $x vss det en_n]
set x [device n sky130_fd_pr__nfet_01v8 0.42 8 1 $x vss det iref]
set x [device n sky130_fd_pr__nfet_01v8 1 0.15 1 $x vss vb hold]
set mbs_left [expr {$x + 0.145}]
set x [device n sky130_fd_pr__nfet_01v8 5 0.15 1 $x mbs vb vb]
set x [device n sky130_fd_pr__nfet_01v8 5 0.15 1 $x mbs vb vb]

# MB source resistor
# The MB source strips drop onto a metal1 bar under MB, and the resistor stands
# in its own column from that bar to the NMOS rail. Strips 0.44 um apart cannot
# both take via pads to the channel.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_generic_po scratch w 0.8 l 5.33 guard 0
set resistor [instance list celldef scratch]
select cell scratch
delete
set resistor_x [expr {$x + 0.3}]
set resistor_top [expr {$nmos_pad - 0.275 - 5.0 - 0.3}]
place $resistor $resistor_x [expr {$resistor_top - 9.63 / 2}]
set bar_top [expr {$nmos_pad - 0.275 - 5.0 - 0.8 + 0.3}]
rect metal1 $mbs_left [expr {$bar_top - 0.3}] [expr {$resistor_x + 0.3}] $bar_top
rect metal1 [expr {$resistor_x - 0.3}] $nmos_rail [expr {$resistor_x + 0.3}] [expr {$resistor_top - 8.5}]
set x [expr {$resistor_x + 0.9}]

# cascode bias and the two cascodes side by side
set x [device n sky130_fd_pr__nfet_01v8 1 5 1 $x vss vc vc]
set x [device n sky130_fd_pr__nfet_01v8 5 0.5 2 $x ni iref vc]
set x [device n sky130_fd_pr__nfet_01v8 5 0.5 2 $x nc icopy vc]
if {$x > $strap_x0 - 1.0} { error "devices on the strap nets reach the straps at $x" }

# input, copy and DAC feed mirrors side by side
set x [device n sky130_fd_pr__nfet_01v8 16 6 2 $x vss ni iref]
set x [device n sky130_fd_pr__nfet_01v8 16 6 2 $x vss nc iref]
set x [device n sky130_fd_pr__nfet_01v8 16 6 2 $x vss pg iref]

# enable inverters and enable devices
set x [inverter $x en en_n]
set x [inverter $x en_n en_p]
set x [device p sky130_fd_pr__pfet_01v8 1 0.15 1 $x vdd pg en_p]
set x [device n sky130_fd_pr__nfet_01v8 1 0.15 1 $x vss iref en_n]
set right [expr {max($x, $strap_x0 + 1.0 * [llength $strap_nets]) + 0.6}]

# take the array straps down to their tracks
foreach net $strap_nets {
    set top [expr {[dict get $strap_top $net] + 0.2}]
    rect metal3 [expr {$strap_x($net) - 0.2}] [expr {$track_y($net) - 0.2}] [expr {$strap_x($net) + 0.2}] $top
    lappend channel_x($net) $strap_x($net)
}

# take the pg strap down to its track
rect metal2 [expr {$pg_strap - 0.2}] [expr {$track_y(pg) - 0.19}] [expr {$pg_strap + 0.2}] $pg_top
via2 $pg_strap $track_y(pg) y
lappend channel_x(pg) $pg_strap

# draw the PMOS rail with its n-tap, the vdd strap and the n-well
rect metal1 $vdd_strap [expr {$pmos_rail}] [expr {$right}] [expr {$pmos_rail + 0.33}]
tap n 3.2 [expr {$pmos_rail + 0.12}] [expr {$right - 0.4}] [expr {$pmos_rail + 0.29}]
rect metal1 $vdd_strap $pmos_rail [expr {$vdd_strap + 0.6}] $array_top
rect nwell 0.9 [expr {$pmos_pad - 0.45}] [expr {$right + 0.3}] [expr {$array_top + 0.35}]

# draw the p-tap ring round the block, its bottom side being the NMOS rail
set ring_left 0.0
set ring_right [expr {$right + 1.0}]
set ring_bottom [expr {$nmos_rail - 0.29}]
set ring_top [expr {$array_top + 1.0}]
tap p $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.17}]
tap p $ring_left [expr {$ring_top - 0.17}] $ring_right $ring_top
tap p $ring_left $ring_bottom [expr {$ring_left + 0.17}] $ring_top
tap p [expr {$ring_right - 0.17}] $ring_bottom $ring_right $ring_top
rect metal1 $ring_left [expr {$ring_bottom - 0.06}] $ring_right $nmos_rail

# add a p-tap strip over the NMOS gates, so that no NMOS lies far from a tap
tap p $ring_left [expr {$nmos_pad + 0.5}] $ring_right [expr {$nmos_pad + 0.67}]

# take the vss track to the ring
via1 [expr {$ring_left + 0.085}] $track_y(vss)
via2 [expr {$ring_left + 0.085}] $track_y(vss)
lappend channel_x(vss) [expr {$ring_left + 0.085}]

# draw the channel tracks, none shorter than the metal3 minimum area allows
foreach net [array names channel_x] {
    set left [expr {[tcl::mathfunc::min {*}$channel_x($net)] - 0.2}]
    set right_end [expr {max([tcl::mathfunc::max {*}$channel_x($net)] + 0.2, $left + 0.8)}]
    rect metal3 $left [expr {$track_y($net) - 0.2}] $right_end [expr {$track_y($net) + 0.2}]
}

# label the ports on metal
proc port_label {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}
port_label vdd metal1 [expr {$vdd_strap + 0.3}] [expr {$array_y}]
port_label vss metal1 [expr {$ring_left + 0.085}] [expr {$ring_bottom + 0.085}]
foreach net {iref en code0 code1 code2 code3 code4 code5 half icopy} {
    set x [lindex $channel_x($net) 0]
    port_label $net metal3 $x $track_y($net)
}
port_label vb metal3 $strap_x(vb) [expr {$track_y(vb) + 1.0}]

# write the cells and the GDS
select top cell
writeall force
gds write bias_dac.gds
quit -noprompt
