# strongarm layout

# Remove cells of an earlier run, because magic loads a cell from disk in place of drawing it.
foreach stale [glob -nocomplain *.mag *.ext] { file delete $stale }
load strongarm -silent
drc off

# paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# metal1 to metal2 via with its landing pads, which reach past the via along y only
# Strips of a 0.15 um device are 0.44 um apart, too close for square pads on both.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal2 to metal3 via, its metal2 pad reaching along a vertical metal2 line
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal3 to metal4 via, its metal3 pad reaching along a horizontal metal3 track
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# horizontal tap strip (kind n or p) with local interconnect and metal1 over its contact
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsubstratendiff" : "psubstratepdiff"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    rect locali [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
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

# place a generated device with its diffusion centred on x, y
# The generator offsets the diffusion from the cell origin towards the side without gate contacts.
proc place {type w l nf contact x y} {
    set shift [expr {[string match *pfet* $type] ? 0.18 : 0.155}]
    if {$contact eq "bottom"} { set y [expr {$y - $shift}] } else { set y [expr {$y + $shift}] }
    box 0 0 0 0
    getcell [device_cell $type $w $l $nf $contact] child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# main channel tracks, top first; nets on one line must not overlap
# outp and outn lie between the static swap lines, away from clk, so that both see the
# same coupling. A clock edge coupled more into one of them gave an offset beyond 9 mV.
# The gp and gn line lies between inp and inn for the same reason.
set channel {
    clk
    qb
    sel
    set
    reset
    swap
    outp
    outn
    swap_b
    {fn fp}
    inp
    {gp gn nqb}
    inn
    {tail nq}
    q
    sel_b
    out
}
set track_index 0
foreach track $channel {
    foreach net $track { set track_y($net) [expr {-0.7 * $track_index}] }
    incr track_index
}
set pmos_pad 0.9
set nmos_pad [expr {-0.7 * ($track_index - 1) - 0.9}]
set pmos_rail [expr {$pmos_pad + 0.32 + 8.0 + 0.26}]
set nmos_rail [expr {$nmos_pad - 0.275 - 2.0 - 0.26}]
array set channel_x {}
set risers {}

# run a metal2 line from y to the net's track and note the via there
proc to_track {x y net side} {
    global track_y channel_x risers
    set end $track_y($net)
    if {$end < $y} { set low [expr {$end - 0.19}]; set high $y } else { set low $y; set high [expr {$end + 0.19}] }
    rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    via2 $x $end
    lappend channel_x($net) $x
    lappend risers [list $x $low $high $net $side]
}

# place a channel device from edge x in direction dir, wire it, and return the next edge
# Strips alternate source and drain from the edge, and the gate via lies past the last strip.
proc device {side type w l nf dir x source drain gate} {
    global pmos_pad nmos_pad pmos_rail nmos_rail
    set pitch [expr {$l + 0.29}]
    set centre [expr {$x + $dir * ($nf / 2.0 * $pitch + 0.145)}]
    if {$side eq "p"} {
        set pad $pmos_pad
        set low [expr {$pad + 0.32}]
        set high [expr {$low + $w}]
        set strip_via [expr {$low + 0.16}]
        place $type $w $l $nf bottom $centre [expr {$low + $w / 2.0}]
    } else {
        set pad $nmos_pad
        set high [expr {$pad - 0.275}]
        set low [expr {$high - $w}]
        set strip_via [expr {$high - 0.16}]
        place $type $w $l $nf top $centre [expr {$high - $w / 2.0}]
    }

    # take each strip to its rail or its track
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$centre + $dir * ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $drain : $source}]
        if {$side eq "p" && $net eq "vdd"} {
            rect metal1 [expr {$strip - 0.115}] $high [expr {$strip + 0.115}] $pmos_rail
        } elseif {$side eq "n" && $net eq "vss"} {
            rect metal1 [expr {$strip - 0.115}] $nmos_rail [expr {$strip + 0.115}] $low
        } else {
            via1 $strip $strip_via
            to_track $strip $strip_via $net $side
        }
    }

    # join the gate pads and extend them past the last strip to the gate via
    set gate_x [expr {$centre + $dir * ($nf / 2.0 * $pitch + 0.5)}]
    set reach [expr {max($l - 0.16, 0.17) / 2 + 0.06}]
    set first [expr {$centre + $dir * ((0.5 - $nf / 2.0) * $pitch - $reach)}]
    rect metal1 $first [expr {$pad - 0.115}] [expr {$gate_x + $dir * 0.16}] [expr {$pad + 0.115}]
    via1 $gate_x $pad
    to_track $gate_x $pad $gate $side
    return [expr {$gate_x + $dir * 0.56}]
}

# place a device on the right and its mirror image on the left
# The left copy takes the nets of the other input: fp to fn, outp to outn, gn to gp, inn to inp, reset to set.
set mirror_net {fp fn fn fp outp outn outn outp gn gp gp gn inn inp inp inn reset set set reset}
proc mirrored {side type w l right_x left_x source drain gate} {
    global mirror_net
    set left {}
    foreach net [list $source $drain $gate] {
        lappend left [expr {[dict exists $mirror_net $net] ? [dict get $mirror_net $net] : $net}]
    }
    set next_right [device $side $type $w $l 1 1 $right_x $source $drain $gate]
    set next_left [device $side $type $w $l 1 -1 $left_x {*}$left]
    return [list $next_right $next_left]
}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# clocked tail on the axis
# Its gate takes a via on each side, so that clk passes fn and fp alike.
place $nfet 1 0.5 1 top 0 [expr {$nmos_pad - 0.275 - 0.5}]
rect metal1 -0.51 $nmos_rail -0.28 [expr {$nmos_pad - 0.275 - 1.0}]
via1 0.395 [expr {$nmos_pad - 0.275 - 0.16}]
to_track 0.395 [expr {$nmos_pad - 0.275 - 0.16}] tail n
rect metal1 -1.055 [expr {$nmos_pad - 0.115}] 1.055 [expr {$nmos_pad + 0.115}]
foreach x {-0.895 0.895} {
    via1 $x $nmos_pad
    to_track $x $nmos_pad clk n
}

# latch, precharge and the equal output inverters, mirrored about the axis
lassign {1.455 -1.455} xr xl
lassign [mirrored n $nfet 2 0.5 $xr $xl fp outp outn] nr nl
lassign [mirrored p $pfet 2 0.5 $xr $xl vdd outp outn] pr pl
lassign [mirrored n $nfet 0.42 0.15 $nr $nl vss reset outp] nr nl
lassign [mirrored p $pfet 1 0.15 $pr $pl vdd reset outp] pr pl
lassign [mirrored p $pfet 1 0.15 $pr $pl vdd outp clk] pr pl
lassign [mirrored p $pfet 1 0.15 $pr $pl vdd fp clk] pr pl

# input swap switches, equal on both sides
# Each PMOS of 16 um is drawn as two 8 um devices.
lassign [mirrored n $nfet 2 0.15 $nr $nl inn gn swap_b] nr nl
lassign [mirrored n $nfet 2 0.15 $nr $nl inp gn swap] nr nl
lassign [mirrored p $pfet 8 0.15 $pr $pl inn gn swap] pr pl
lassign [mirrored p $pfet 8 0.15 $pr $pl gn inn swap] pr pl
lassign [mirrored p $pfet 8 0.15 $pr $pl inp gn swap_b] pr pl
lassign [mirrored p $pfet 8 0.15 $pr $pl gn inp swap_b] pr pl
set x_left [expr {min($nl, $pl)}]

# swap inverter, SR latch, output select and buffer on the right
set x [expr {max($nr, $pr)}]
foreach {n_source n_drain p_source p_drain gate w_n w_p} {
    vss swap_b vdd swap_b swap 0.42 1
    vss q nq vdd reset 0.42 2
    vss q nq q qb 0.42 2
    vss qb nqb vdd set 0.42 2
    vss qb nqb qb q 0.42 2
} {
    device n $nfet $w_n 0.15 1 1 $x $n_source $n_drain $gate
    set x [device p $pfet $w_p 0.15 1 1 $x $p_source $p_drain $gate]
}
set xn [device n $nfet 1 0.15 1 1 $x q sel swap_b]
set xp [device p $pfet 1 0.15 1 1 $x q sel swap]
set x [expr {max($xn, $xp)}]
# Shift the PMOS so that its qb line clears the NMOS sel line.
set xn [device n $nfet 1 0.15 1 1 $x qb sel swap]
set xp [device p $pfet 1 0.15 1 1 [expr {$x + 0.6}] qb sel swap_b]
set x [expr {max($xn, $xp)}]
foreach {gate output w_n w_p} {sel sel_b 0.65 1 sel_b out 1.3 2} {
    device n $nfet $w_n 0.15 1 1 $x vss $output $gate
    set x [device p $pfet $w_p 0.15 1 1 $x vdd $output $gate]
}
set x_right $x

# input pair, common centroid in two rows below the NMOS row
# Row 1 holds A A B B and row 2 above it B B A A, where A is M1 (gp, fn) and B is M2 (gn, fp).
# Each row is one four-finger device, its tail strips at both ends and in the middle,
# with a dummy at each end. Row 1 has its gate pads on top, row 2 below, both facing
# the pair channel between them, and each row's tail strips run to a bar on its far side.
set pair_track {gp1 fn1 fp1 gn1 tail gn2 fp2 fn2 gp2}
set pair_top [expr {$nmos_rail - 0.33 - 0.3}]
set bar2_top [expr {$pair_top - 0.4}]
set row2_top [expr {$bar2_top - 0.3 - 0.45}]
set row2_pad [expr {$row2_top - 4.0 - 0.275}]
set ctop [expr {$row2_pad - 0.8}]
for {set i 0} {$i < [llength $pair_track]} {incr i} {
    set pair_y([lindex $pair_track end-$i]) [expr {$ctop - 0.7 * $i}]
}
set row1_pad [expr {$ctop - 0.7 * ([llength $pair_track] - 1) - 0.8}]
set row1_top [expr {$row1_pad - 0.275}]
set bar1_top [expr {$row1_top - 4.0 - 0.45}]

# draw one row: its device, dummies, tail bar, gate bars and drain risers
proc pair_row {y_mid pad facing bar_y row_nets group} {
    global nfet
    set contact [expr {$facing eq "up" ? "top" : "bottom"}]
    set far [expr {$facing eq "up" ? "bottom" : "top"}]
    set s [expr {$facing eq "up" ? 1 : -1}]
    place $nfet 4 0.5 4 $contact 0 $y_mid
    foreach x {-2.535 2.535} { place $nfet 4 0.5 1 $far $x $y_mid }
    set near_end [expr {$y_mid + $s * 2.0}]
    set far_end [expr {$y_mid - $s * 2.0}]

    # tail strips and the dummies onto the bar
    foreach x {-1.58 0 1.58} { rect metal1 [expr {$x - 0.115}] $far_end [expr {$x + 0.115}] $bar_y }
    foreach x {-2.535 2.535} {
        rect metal1 [expr {$x - 0.51}] [expr {$far_end + $s * 0.3}] [expr {$x + 0.51}] $bar_y
        rect metal1 [expr {$x - 0.51}] [expr {$far_end + $s * 0.3}] [expr {$x - 0.28}] $near_end
        rect metal1 [expr {$x + 0.28}] [expr {$far_end + $s * 0.3}] [expr {$x + 0.51}] $near_end
    }
    rect metal1 -3.045 $bar_y 3.045 [expr {$bar_y - $s * 0.3}]

    # gate bars, each with its via over the outer tail strip
    lassign $row_nets left_gate left_drain right_drain right_gate
    rect metal1 -1.74 [expr {$pad - 0.115}] -0.165 [expr {$pad + 0.115}]
    rect metal1 0.165 [expr {$pad - 0.115}] 1.74 [expr {$pad + 0.115}]
    set via_y [expr {$pad + $s * 0.015}]
    foreach {x net} [list -1.58 $left_gate 1.58 $right_gate] {
        rect metal1 [expr {$x - 0.16}] [expr {$via_y - 0.13}] [expr {$x + 0.16}] [expr {$via_y + 0.13}]
        rect metal2 [expr {$x - 0.16}] [expr {$via_y - 0.13}] [expr {$x + 0.16}] [expr {$via_y + 0.13}]
        rect m2contact [expr {$x - 0.13}] [expr {$via_y - 0.13}] [expr {$x + 0.13}] [expr {$via_y + 0.13}]
        pair_riser $x $via_y $net$group
    }

    # drain and middle tail strips, each with a via at its channel end
    set strip_y [expr {$near_end - $s * 0.16}]
    foreach {x net} [list -0.79 $left_drain$group 0.79 $right_drain$group] {
        via1 $x $strip_y
        pair_riser $x $strip_y $net
    }
    via1 0 $strip_y
    return $strip_y
}

# run a metal2 line into the pair channel to the net's track
proc pair_riser {x y net} {
    global pair_y pair_x
    set end $pair_y($net)
    if {$end < $y} { set low [expr {$end - 0.19}]; set high $y } else { set low $y; set high [expr {$end + 0.19}] }
    rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    via2 $x $end
    lappend pair_x($net) $x
}

set tail1 [pair_row [expr {$row1_top - 2.0}] $row1_pad up $bar1_top {gp fn fp gn} 1]
set tail2 [pair_row [expr {$row2_top - 2.0}] $row2_pad down [expr {$bar2_top - 0.3}] {gn fp fn gp} 2]
rect metal1 -3.045 [expr {$bar2_top - 0.3}] 3.045 $bar2_top

# join the tail strips across the pair channel and land the tail riser there
rect metal2 -0.16 [expr {$tail1 - 0.16}] 0.16 [expr {$tail2 + 0.16}]
via2 0 $pair_y(tail)
via3 0 $pair_y(tail)
set pair_x(tail) {-0.3 0.3}

# take fn, fp, gp and gn up to the main channel on metal4, mirrored about the axis
# Each riser joins the net's track of either row on its way.
set riser_x {fn -1.2 fp 1.2 gp -2.4 gn 2.4 tail 0}
dict for {net x} $riser_x {
    set ys {}
    foreach group {1 2} {
        if {[info exists pair_y($net$group)]} {
            lappend pair_x($net$group) $x
            via3 $x $pair_y($net$group)
            lappend ys $pair_y($net$group)
        }
    }
    if {$net eq "tail"} { set ys $pair_y(tail) }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
    rect metal4 [expr {$x - 0.165}] $low [expr {$x + 0.165}] [expr {$track_y($net) + 0.165}]
    via3 $x $track_y($net)
    lappend channel_x($net) $x
}

# draw the pair channel tracks
foreach net [array names pair_x] {
    set left [expr {[tcl::mathfunc::min {*}$pair_x($net)] - 0.2}]
    set right [expr {[tcl::mathfunc::max {*}$pair_x($net)] + 0.2}]
    rect metal3 $left [expr {$pair_y($net) - 0.2}] $right [expr {$pair_y($net) + 0.2}]
}

# check that no two metal2 lines of different nets meet in the main channel
set clashes {}
foreach a $risers {
    foreach b $risers {
        lassign $a xa la ha na sa
        lassign $b xb lb hb nb sb
        if {$na ne $nb && $sa eq "n" && abs($xa - $xb) < 0.42 && $la < $hb + 0.14 && $lb < $ha + 0.14} {
            lappend clashes "$na ($sa) and $nb ($sb) at x [format %.3f $xa]"
        }
    }
}
if {[llength $clashes]} { error "metal2 lines meet: [join $clashes {; }]" }

# draw the main channel tracks, and check that nets sharing a line keep apart
foreach track $channel {
    set spans {}
    foreach net $track {
        if {![info exists channel_x($net)]} { error "no connection to $net" }
        set left [expr {[tcl::mathfunc::min {*}$channel_x($net)] - 0.2}]
        set right [expr {max([tcl::mathfunc::max {*}$channel_x($net)] + 0.2, $left + 0.8)}]
        foreach span $spans {
            lassign $span other_left other_right other
            if {$left < $other_right + 0.3 && $other_left < $right + 0.3} { error "$net and $other share a track" }
        }
        lappend spans [list $left $right $net]
        rect metal3 $left [expr {$track_y($net) - 0.2}] $right [expr {$track_y($net) + 0.2}]
        set track_left($net) $left
        set track_right($net) $right
    }
}

# rails, taps and well
set left_edge [expr {min($x_left, -3.6) - 0.6}]
set right_edge [expr {$x_right + 0.3}]
rect metal1 $left_edge $pmos_rail $right_edge [expr {$pmos_rail + 0.33}]
tap n [expr {$left_edge + 0.4}] [expr {$pmos_rail + 0.08}] [expr {$right_edge - 0.4}] [expr {$pmos_rail + 0.25}]
rect nwell $left_edge [expr {$pmos_pad - 0.45}] $right_edge [expr {$pmos_rail + 0.6}]
rect metal1 $left_edge [expr {$nmos_rail - 0.33}] $right_edge $nmos_rail
tap p [expr {$left_edge + 0.4}] [expr {$nmos_rail - 0.25}] [expr {$right_edge - 0.4}] [expr {$nmos_rail - 0.08}]
set bottom [expr {$bar1_top - 0.3 - 0.9}]
rect metal1 -3.6 $bottom 3.6 [expr {$bottom + 0.33}]
tap p -3.2 [expr {$bottom + 0.08}] 3.2 [expr {$bottom + 0.25}]
rect metal1 -3.6 $bottom -3.27 $nmos_rail

# label the ports on metal
proc port_label {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}
port_label vdd metal1 [expr {$left_edge + 0.2}] [expr {$pmos_rail + 0.165}]
port_label vss metal1 [expr {$left_edge + 0.2}] [expr {$nmos_rail - 0.165}]
foreach net {inp inn clk swap out} {
    port_label $net metal3 [expr {$track_left($net) + 0.2}] $track_y($net)
}

# write the cells and the GDS
select top cell
set bb [box values]
puts [format "strongarm: %.2f x %.2f um" [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}] \
    [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}]]
writeall force
gds write strongarm.gds
quit -noprompt
