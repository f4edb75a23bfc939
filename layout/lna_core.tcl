# lna_core layout

drc off
load lna_core

proc um {v} { return [format %.3fum $v] }
proc r {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc ry {layer x1 x2 yc a b} {   ;# y measured from a row centre
    r $layer $x1 [expr {$yc + min($a, $b)}] $x2 [expr {$yc + max($a, $b)}]
}
# a generated group of nf fingers, diffusion from x0, centred on yc
# At L = 0.15 the generator contacts alternate fingers at the top and the
# bottom, so it runs with min_allc 0 and poly bars join the pads, which
# contacts every finger at both ends for a low gate resistance.
proc fet {name x0 yc nf topc botc} {
    set ylo [expr {$yc - ($botc ? 2.94 : 2.63)}]
    box values [um $x0] [um $ylo] [um $x0] [um $ylo]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 5 l 0.15 nf $nf m 1 \
        guard 0 topc $topc botc $botc min_allc 0 viagate 0
}
proc pad {x y} {   ;# li to m1 to m2 stack, 0.32 um square
    r m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc stub {x yc a b} { ry li [expr {$x - 0.085}] [expr {$x + 0.085}] $yc $a $b }

set Y2 8.5
set Y3 -8.5
set gap 0.27

# ---- the groups
# D A2 B A4 B ... A4 B A2 D in each row, mirror symmetric: 40 core (A) and
# 10 replica (B) fingers on a common centroid, a dummy (D) at each end.
# Row 1 holds M1 and M1r, row 2 above it the cascodes in the same columns:
# M2a in the two A2 groups and the centre A4, M2b in the other eight A4, M2r.
# Row 3 below row 1 mirrors row 2, with M3 in the M2b columns and dummies in
# all the others, so the three rows share one pattern.
set groups [list D A2 B]
for {set i 0} {$i < 9} {incr i} { lappend groups A4 B }
lappend groups A2 D

set x 0.0
set nb 0
set na 0
# column: a (M2a), b (M2b and M3), r (replica) or d (dummy)
set src {}      ;# row 1 source strips (row 2 and 3 drains beside them): {x net column}
set drn {}      ;# row 1 drain strips (d1 links): {x net column}
set barsA {}    ;# pad span of each core group
set cols {}     ;# row 2 and 3 groups: {column, pad span, li span, source strips}
set gatesB {}
set dummies {}
set k 0
foreach g $groups {
    set nf [expr {$g eq "A2" ? 2 : ($g eq "A4" ? 4 : 1)}]
    if {$nf == 1} {
        set wd 0.73
        set strips [list [expr {$x + 0.145}] [expr {$x + 0.585}]]
        set gates [list [expr {$x + 0.365}]]
    } else {
        set wd [expr {0.48 * $nf + 0.29}]
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$x + 0.145 + 0.48 * $i}] }
        set gates {}
        for {set i 0} {$i < $nf} {incr i} { lappend gates [expr {$x + 0.385 + 0.48 * $i}] }
    }
    set span [list [expr {[lindex $gates 0] - 0.165}] [expr {[lindex $gates end] + 0.165}] \
        [expr {$x + 0.06}] [expr {$x + $wd - 0.06}]]
    switch $g {
        D {
            # gate pad on the outer side of each row; gate, source and drain on li
            fet xd1_$k $x 0 1 0 1
            fet xd2_$k $x $Y2 1 1 0
            fet xd3_$k $x $Y3 1 0 1
            lappend dummies [lindex $strips 0] [lindex $strips 1]
            lappend cols [list d {*}$span {}]
        }
        B {
            fet xb1_$k $x 0 1 0 0
            fet xb2_$k $x $Y2 1 1 1
            fet xd3_$k $x $Y3 1 0 1
            lappend gatesB [lindex $gates 0]
            # source on the left in the left half, mirrored in the right half
            set i [expr {$nb < 5 ? 0 : 1}]
            lappend src [list [lindex $strips $i] s1r r]
            lappend drn [list [lindex $strips [expr {1 - $i}]] d1r r]
            lappend cols [list r {*}$span [list [lindex $strips $i]]]
            incr nb
        }
        default {
            set col [expr {$na == 0 || $na == 5 || $na == 10 ? "a" : "b"}]
            fet xa1_$k $x 0 $nf 1 1
            fet xa2_$k $x $Y2 $nf 1 1
            if {$col eq "b"} { fet xc3_$k $x $Y3 $nf 1 1 } else { fet xd3_$k $x $Y3 $nf 0 1 }
            lappend barsA [lrange $span 0 1]
            set ss {}
            for {set i 0} {$i <= $nf} {incr i} {
                if {$i % 2 == 0} { lappend src [list [lindex $strips $i] s1 $col]; lappend ss [lindex $strips $i] } \
                else             { lappend drn [list [lindex $strips $i] d1 $col] }
            }
            lappend cols [list $col {*}$span $ss]
            incr na
        }
    }
    set x [expr {$x + $wd + $gap}]
    incr k
}
set xmax [expr {$x - $gap}]
set xl0 0.10 ; set xl1 0.60                                  ;# end links over the dummies
set xr1 [expr {$xmax - 0.10}] ; set xr0 [expr {$xr1 - 0.50}]
set xb0 [expr {$xmax + 0.15}] ; set xb1 [expr {$xmax + 0.55}] ;# vcb link past the row end

# ---- g1: poly and li bars on each core group at both ends, li stubs on the
# source strips to pads, an m2 line on each side joined at both ends
foreach b $barsA {
    lassign $b p1 p2
    foreach s {1 -1} {
        ry poly $p1 $p2 0 [expr {2.61 * $s}] [expr {2.94 * $s}]
        ry li $p1 $p2 0 [expr {2.69 * $s}] [expr {2.86 * $s}]
    }
}
foreach sn $src {
    lassign $sn sx net
    if {$net eq "s1"} {
        foreach s {1 -1} {
            stub $sx 0 [expr {2.69 * $s}] [expr {3.25 * $s}]
            pad $sx [expr {3.165 * $s}]
        }
    }
}
r m2 $xl0 3.00 $xr1 3.33
r m2 $xl0 -4.20 $xr1 -3.00
r m2 $xl0 -4.20 $xl1 3.33
r m2 $xr0 -4.20 $xr1 3.33

# ---- g1r: replica fingers run down under the g1 line to pads on an m2 line
foreach gx $gatesB {
    r poly [expr {$gx - 0.075}] -4.495 [expr {$gx + 0.075}] -2.55
    r poly [expr {$gx - 0.165}] -4.825 [expr {$gx + 0.165}] -4.495
    r pc [expr {$gx - 0.085}] -4.745 [expr {$gx + 0.085}] -4.575
    r li [expr {$gx - 0.165}] -4.81 [expr {$gx + 0.165}] -4.51
    pad $gx -4.66
}
r m2 [expr {[lindex $gatesB 0] - 0.2}] -4.82 $xr1 -4.50

# ---- vcas, vcb and vc3: poly and li bars on each group at both ends
# vcas (M2a and M2r) takes the inner line on each side of row 2 and vcb (M2b)
# the outer one, reached by li stubs that pass under the vcas lines.
foreach c $cols {
    lassign $c col p1 p2 l1 l2 ss
    if {$col ne "r" && $col ne "d"} {
        foreach s {1 -1} { ry poly $p1 $p2 $Y2 [expr {2.61 * $s}] [expr {2.94 * $s}] }
    }
    if {$col ne "d"} {
        ry li $l1 $l2 $Y2 2.69 3.10
        ry li $l1 $l2 $Y2 -2.69 -3.25
    }
    switch $col {
        a - r {
            ry mcon [expr {$p1 + 0.05}] [expr {$p2 - 0.05}] $Y2 2.80 2.97
            foreach sx $ss { pad $sx [expr {$Y2 - 3.165}] }
        }
        b {
            foreach sx $ss {
                stub $sx $Y2 3.10 3.75
                ry mcon [expr {$sx - 0.085}] [expr {$sx + 0.085}] $Y2 3.50 3.67
                stub $sx $Y2 -3.25 -3.835
                pad $sx [expr {$Y2 - 3.75}]
            }
            # row 3: M3 with the same wiring as row 2 mirrored
            foreach s {1 -1} { ry poly $p1 $p2 $Y3 [expr {2.61 * $s}] [expr {2.94 * $s}] }
            ry li $l1 $l2 $Y3 -2.69 -3.10
            ry li $l1 $l2 $Y3 2.69 3.25
            ry mcon [expr {$p1 + 0.05}] [expr {$p2 - 0.05}] $Y3 -2.80 -2.97
            foreach sx $ss { pad $sx [expr {$Y3 + 3.165}] }
        }
    }
}
ry m1 $xl0 $xr1 $Y2 2.66 3.10
ry m2 $xl0 $xr1 $Y2 -3.33 -3.00
ry m2 $xl0 $xl1 $Y2 -3.33 3.10
ry m2 $xr0 $xr1 $Y2 -3.33 3.10
ry via1 [expr {$xl0 + 0.075}] [expr {$xl1 - 0.075}] $Y2 2.74 3.02
ry via1 [expr {$xr0 + 0.075}] [expr {$xr1 - 0.075}] $Y2 2.74 3.02
ry m1 $xl0 [expr {$xb1 + 0.03}] $Y2 3.40 3.80
ry m2 $xl0 $xb1 $Y2 -3.585 -3.915
ry m2 $xb0 $xb1 $Y2 -3.915 3.80
ry via1 $xb0 $xb1 $Y2 3.47 3.73
ry m1 $xl0 $xr1 $Y3 -2.66 -3.10
ry m2 $xl0 $xr1 $Y3 3.00 3.33
ry m2 $xl0 $xl1 $Y3 -3.10 3.33
ry m2 $xr0 $xr1 $Y3 -3.10 3.33
ry via1 [expr {$xl0 + 0.075}] [expr {$xl1 - 0.075}] $Y3 -2.74 -3.02
ry via1 [expr {$xr0 + 0.075}] [expr {$xr1 - 0.075}] $Y3 -2.74 -3.02

# ---- straps: m2 stubs under each strap only, on the row 1 sources and the
# row 2 and 3 drains beside them; s1 and s1r over row 1, d2r and d2 over row 2,
# d3 over row 3
# The s1 and d2 straps are 3.2 um of met3 and the replica's 1.1 um, four
# times the electromigration width for 5 mA and 1.25 mA at 90 C. d3 carries
# 4 mA in low gain and is drawn as wide as d2.
set strap [dict create \
    s1  {-2.35 0.85}   s1r {1.25 2.35} \
    d2  [list [expr {$Y2 - 0.85}] [expr {$Y2 + 2.35}]] \
    d2r [list [expr {$Y2 - 2.35}] [expr {$Y2 - 1.25}]] \
    d3  [list [expr {$Y3 - 2.35}] [expr {$Y3 + 0.85}]] ]
set xs0 {}
foreach sn $src {
    lassign $sn sx net col
    set rows [expr {$net eq "s1" ? [list 0 s1 $Y2 d2] : [list 0 s1r $Y2 d2r]}]
    if {$col eq "b"} { lappend rows $Y3 d3 }
    foreach {yc n} $rows {
        if {![dict exists $xs0 $n]} { dict set xs0 $n [expr {$sx - 0.3}] }
        r m1 [expr {$sx - 0.13}] [expr {$yc - 2.5}] [expr {$sx + 0.13}] [expr {$yc + 2.5}]
        lassign [dict get $strap $n] y0 y1
        set t0 [expr {max($y0 - 0.15, $yc - 2.5)}]
        set t1 [expr {min($y1 + 0.15, $yc + 2.5)}]
        r via1 [expr {$sx - 0.13}] [expr {$t0 + 0.085}] [expr {$sx + 0.13}] [expr {$t1 - 0.085}]
        r m2 [expr {$sx - 0.14}] $t0 [expr {$sx + 0.14}] $t1
        r via2 [expr {$sx - 0.14}] [expr {$y0 + 0.1}] [expr {$sx + 0.14}] [expr {$y1 - 0.1}]
    }
}

# ---- d1 and d1r links, joined by m2 buses between row 1 and row 2
# The d1 links of the M2b columns also run down to the M3 sources.
set bus [dict create d1r 3.75 d1 4.25]
foreach dn $drn {
    lassign $dn dx net col
    r m1 [expr {$dx - 0.115}] 2.4 [expr {$dx + 0.115}] [expr {$Y2 - 2.4}]
    if {$col eq "b"} { r m1 [expr {$dx - 0.115}] [expr {$Y3 + 2.4}] [expr {$dx + 0.115}] -2.4 }
    set yb [dict get $bus $net]
    r m1 [expr {$dx - 0.16}] [expr {$yb - 0.16}] [expr {$dx + 0.16}] [expr {$yb + 0.16}]
    r via1 [expr {$dx - 0.13}] [expr {$yb - 0.13}] [expr {$dx + 0.13}] [expr {$yb + 0.13}]
}
foreach net {d1 d1r} {
    set xs {}
    foreach dn $drn { if {[lindex $dn 1] eq $net} { lappend xs [lindex $dn 0] } }
    set yb [dict get $bus $net]
    r m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$yb - 0.16}] \
         [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$yb + 0.16}]
}

# ---- guard ring: p+ tap, li, m1 round the array
set rx0 -1.2 ; set rx1 [expr {$xmax + 1.2}]
set ry0 [expr {$Y3 - 3.9}] ; set ry1 [expr {$Y2 + 4.3}]
proc ring {layer hw x0 y0 x1 y1} {
    r $layer [expr {$x0 - $hw}] [expr {$y0 - $hw}] [expr {$x1 + $hw}] [expr {$y0 + $hw}]
    r $layer [expr {$x0 - $hw}] [expr {$y1 - $hw}] [expr {$x1 + $hw}] [expr {$y1 + $hw}]
    r $layer [expr {$x0 - $hw}] [expr {$y0 - $hw}] [expr {$x0 + $hw}] [expr {$y1 + $hw}]
    r $layer [expr {$x1 - $hw}] [expr {$y0 - $hw}] [expr {$x1 + $hw}] [expr {$y1 + $hw}]
}
ring psd 0.205 $rx0 $ry0 $rx1 $ry1
ring li 0.165 $rx0 $ry0 $rx1 $ry1
ring m1 0.2 $rx0 $ry0 $rx1 $ry1
ring psc 0.085 $rx0 $ry0 $rx1 $ry1
ring mcon 0.085 $rx0 $ry0 $rx1 $ry1
# dummies: li from the ring across each dummy's strips and gate pad; in row 3
# a poly bar on the pads and li from every dummy group down to the ring
foreach {sl sr} $dummies {
    if {$sl < 1} { set a $rx0; set b [expr {$sr + 0.085}] } \
    else         { set a [expr {$sl - 0.085}]; set b $rx1 }
    r li $a -2.86 $b -2.35
    r li $a [expr {$Y2 + 2.35}] $b [expr {$Y2 + 2.86}]
}
foreach c $cols {
    lassign $c col p1 p2 l1 l2
    if {$col ne "b"} {
        ry poly $p1 $p2 $Y3 -2.61 -2.94
        r li $l1 $ry0 $l2 [expr {$Y3 - 2.35}]
    }
}

# ---- straps and port exits past the ring: g1, vcas, vcb and vc3 west, the
# rest east
set xe [expr {$rx1 + 1.0}]
set xw [expr {$rx0 - 1.0}]
dict for {n ys} $strap { r m3 [dict get $xs0 $n] [lindex $ys 0] $xe [lindex $ys 1] }
r m2 $xw -4.20 $xl1 -3.00
ry m2 $xw $xl1 $Y2 2.66 3.10
ry m2 $xw $xl0 $Y2 -3.585 -3.915
ry m2 $xw $xl1 $Y3 -2.66 -3.10
r m2 $xr0 -4.82 $xe -4.50

# ---- ports, in the schematic's order
set pins [list \
    d2   metal3 [expr {$xe - 0.5}] [expr {$Y2 + 0.75}] \
    g1   metal2 [expr {$xw + 0.3}] -3.6 \
    s1   metal3 [expr {$xe - 0.5}] -0.75 \
    d2r  metal3 [expr {$xe - 0.5}] [expr {$Y2 - 1.8}] \
    g1r  metal2 [expr {$xe - 0.3}] -4.66 \
    s1r  metal3 [expr {$xe - 0.5}] 1.8 \
    vcas metal2 [expr {$xw + 0.3}] [expr {$Y2 + 2.88}] \
    vcb  metal2 [expr {$xw + 0.3}] [expr {$Y2 - 3.75}] \
    vc3  metal2 [expr {$xw + 0.3}] [expr {$Y3 - 2.88}] \
    d3   metal3 [expr {$xe - 0.5}] [expr {$Y3 - 0.75}] \
    vss  metal1 $rx0 0 ]
set n 1
foreach {name layer px py} $pins {
    box values [um $px] [um $py] [um $px] [um $py]
    label $name c $layer
    port make $n
    incr n
}

select top cell
set bb [box values]
puts [format "lna_core: %.2f x %.2f um" [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}] \
    [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}]]
gds write lna_core
quit -noprompt
