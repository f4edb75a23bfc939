# enable_sw layout

# Remove cells of an earlier run, because magic loads a cell from disk in place of drawing it.
foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
load enable_sw -silent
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

# metal2 to metal3 via, its metal2 pad reaching along the vertical line
proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# tap strip (kind n or p) with local interconnect and metal1 over its contact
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

# channel tracks on metal3 between the PMOS and the NMOS row
# gate and vb sit next to each other and next to no switching net but fast,
# which they follow anyway.
set channel {en en_n iref iref_mid iref_dac fast_n vb gate fast}
set track_index 0
foreach net $channel {
    set track_y($net) [expr {-0.7 * $track_index}]
    incr track_index
}
set pmos_pad 1.1
set nmos_pad [expr {-0.7 * ($track_index - 1) - 1.1}]
set pmos_w 4.0
set nmos_w 4.0
set pmos_rail [expr {$pmos_pad + 0.32 + $pmos_w + 0.16}]
set nmos_rail [expr {$nmos_pad - 0.275 - $nmos_w - 0.16}]
array set channel_x {}

# run a metal2 line from y to the net's track and note the via there
proc to_track {x y net} {
    global track_y channel_x
    set end $track_y($net)
    if {$end < $y} { set low [expr {$end - 0.19}]; set high $y } else { set low $y; set high [expr {$end + 0.19}] }
    rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    via2 $x $end
    lappend channel_x($net) $x
}

# place a device at x and wire it, and return the x where the next may start
# Strips alternate source and drain from the left. PMOS devices sit above the
# channel with their gate contacts at the bottom, NMOS devices below it with
# their gate contacts at the top. Strips at 0.44 um pitch cannot take via pads
# side by side, so odd strips take theirs at the far end of the diffusion and
# run to the channel on a narrow metal2 line.
proc device {side type w l nf x source drain gate} {
    global pmos_pad nmos_pad pmos_rail nmos_rail
    set pitch [expr {$l + 0.29}]
    set x [expr {$x + $nf / 2.0 * $pitch + 0.145}]
    if {$side eq "p"} {
        set pad $pmos_pad
        set low [expr {$pad + 0.32}]
        set high [expr {$low + $w}]
        set near [expr {$low + 0.16}]
        set far [expr {$high - 0.16}]
        place [device_cell $type $w $l $nf bottom] $x [expr {$pad + $w / 2.0 + 0.14}]
    } else {
        set pad $nmos_pad
        set high [expr {$pad - 0.275}]
        set low [expr {$high - $w}]
        set near [expr {$high - 0.16}]
        set far [expr {$low + 0.16}]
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
        } else {
            set at [expr {$k % 2 && $pitch < 0.6 ? $far : $near}]
            via1 $strip $at
            to_track $strip $at $net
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

set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8

# enable and fast inverters
set x 1.2
set x [device p $pfet 1 0.15 1 $x vdd en_n en]
set x [device n $nfet 0.5 0.15 1 $x vss en_n en]
set x [device p $pfet 1 0.15 1 $x vdd fast_n fast]
set x [device n $nfet 0.5 0.15 1 $x vss fast_n fast]

# gate clamp and the Rb bypass
set x [device n $nfet 0.42 0.15 1 $x vss gate en_n]
# MNT is drawn as two single fingers, because the generator contacts only
# every other gate at L = 0.15.
set x [device n $nfet 2 0.15 1 $x vb gate fast]
set x [device n $nfet 2 0.15 1 $x vb gate fast]
set x [device p $plvt 4 0.35 4 $x vb gate fast_n]

# iref switch, pin side then DAC side, with the two parks
set x [device p $pfet 1 0.15 1 $x vdd iref en]
set x [device n $nfet 4 0.15 1 $x iref iref_mid en]
set x [device p $plvt 4 0.35 2 $x iref iref_mid en_n]
set x [device p $pfet 4 0.15 1 $x vdd iref_mid en]
set x [device p $plvt 4 0.35 2 $x iref_dac iref_mid en_n]
set x [device n $nfet 4 0.15 1 $x iref_dac iref_mid en]
set right [expr {$x + 0.6}]

# draw the PMOS rail with its n-tap and the n-well
rect metal1 0.0 $pmos_rail $right [expr {$pmos_rail + 0.33}]
tap n 0.6 [expr {$pmos_rail + 0.12}] [expr {$right - 0.4}] [expr {$pmos_rail + 0.29}]
rect nwell 0.3 [expr {$pmos_pad - 0.45}] [expr {$right + 0.3}] [expr {$pmos_rail + 0.75}]

# draw the p-tap ring round the NMOS row, its bottom side being the NMOS rail
set ring_left 0.0
set ring_right [expr {$right + 1.0}]
set ring_bottom [expr {$nmos_rail - 0.29}]
set ring_top [expr {$nmos_pad + 0.67}]
tap p $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.17}]
tap p $ring_left [expr {$ring_top - 0.17}] $ring_right $ring_top
tap p $ring_left $ring_bottom [expr {$ring_left + 0.17}] $ring_top
tap p [expr {$ring_right - 0.17}] $ring_bottom $ring_right $ring_top
rect metal1 $ring_left [expr {$ring_bottom - 0.06}] $ring_right $nmos_rail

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
port_label vdd metal1 [expr {$right / 2}] [expr {$pmos_rail + 0.165}]
port_label vss metal1 [expr {$ring_left + 0.085}] [expr {$ring_bottom + 0.085}]
foreach net {en fast vb gate iref iref_dac} {
    port_label $net metal3 [lindex $channel_x($net) 0] $track_y($net)
}

# write the cells and the GDS
select top cell
writeall force
gds write enable_sw.gds
quit -noprompt
