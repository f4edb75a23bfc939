# lna_core layout

drc off
load lna_core

proc um {v} { return [format %.3fum $v] }
proc r {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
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

set Y2 8.5
set gap 0.27

# ---- the groups
# D A2 B A4 B ... A4 B A2 D in each row, mirror symmetric: 40 core (A) and
# 10 replica (B) fingers on a common centroid, a dummy (D) at each end.
# Row 1 holds M1 and M1r, row 2 above it M2 and M2r in the same columns.
set groups [list D A2 B]
for {set i 0} {$i < 9} {incr i} { lappend groups A4 B }
lappend groups A2 D

set x 0.0
set nb 0
set src {}      ;# row 1 source strips (row 2 drains above them): {x net}
set drn {}      ;# row 1 drain strips (d1 links): {x net}
set barsA {}    ;# pad span of each core group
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
    switch $g {
        D {
            # gate pad on the outer side of each row; gate, source and drain on li
            fet xd1_$k $x 0 1 0 1
            fet xd2_$k $x $Y2 1 1 0
            lappend dummies [lindex $strips 0] [lindex $strips 1]
        }
        B {
            fet xb1_$k $x 0 1 0 0
            fet xb2_$k $x $Y2 1 1 1
            lappend gatesB [lindex $gates 0]
            # source on the left in the left half, mirrored in the right half
            set i [expr {$nb < 5 ? 0 : 1}]
            lappend src [list [lindex $strips $i] s1r]
            lappend drn [list [lindex $strips [expr {1 - $i}]] d1r]
            incr nb
        }
        default {
            fet xa1_$k $x 0 $nf 1 1
            fet xa2_$k $x $Y2 $nf 1 1
            lappend barsA [list [expr {[lindex $gates 0] - 0.165}] [expr {[lindex $gates end] + 0.165}]]
            for {set i 0} {$i <= $nf} {incr i} {
                if {$i % 2 == 0} { lappend src [list [lindex $strips $i] s1] } \
                else             { lappend drn [list [lindex $strips $i] d1] }
            }
        }
    }
    set x [expr {$x + $wd + $gap}]
    incr k
}
set xmax [expr {$x - $gap}]
set xl0 0.10 ; set xl1 0.60                                  ;# end links over the dummies
set xr1 [expr {$xmax - 0.10}] ; set xr0 [expr {$xr1 - 0.50}]

# ---- g1: poly and li bars on each core group at both ends; bottom: m1 and m2
# line on an mcon row; top: an m2 line on stacks above the core sources
foreach b $barsA {
    lassign $b p1 p2
    r poly $p1 2.61 $p2 2.94
    r poly $p1 -2.94 $p2 -2.61
    r li $p1 2.69 $p2 2.86
    r li $p1 -2.95 $p2 -2.69
    r mcon [expr {$p1 + 0.05}] -2.95 [expr {$p2 - 0.05}] -2.78
}
r m1 $xl0 -3.50 $xr1 -2.68
r m2 $xl0 -3.50 $xr1 -2.90
r via1 [lindex $barsA 0 0] -3.35 [lindex $barsA end 1] -3.05
foreach sn $src {
    lassign $sn sx net
    if {$net eq "s1"} {
        r li [expr {$sx - 0.085}] 2.69 [expr {$sx + 0.085}] 3.25
        pad $sx 3.165
    }
}
r m2 $xl0 3.00 $xr1 3.33
r m2 $xl0 -3.50 $xl1 3.33
r m2 $xr0 -3.50 $xr1 3.33

# ---- g1r: replica fingers run down under the g1 line to pads on an m1 line
foreach gx $gatesB {
    r poly [expr {$gx - 0.075}] -4.26 [expr {$gx + 0.075}] -2.55
    r poly [expr {$gx - 0.165}] -4.59 [expr {$gx + 0.165}] -4.26
    r pc [expr {$gx - 0.085}] -4.51 [expr {$gx + 0.085}] -4.34
    r li [expr {$gx - 0.165}] -4.575 [expr {$gx + 0.165}] -4.275
    r mcon [expr {$gx - 0.085}] -4.51 [expr {$gx + 0.085}] -4.34
}
r m1 [expr {[lindex $gatesB 0] - 0.2}] -4.65 $xr1 -4.20

# ---- vcas: continuous poly bars and li lines on row 2; top m1 line on an
# mcon row, bottom m2 line on stacks below the row 2 drains
set gb0 [lindex $barsA 0 0]
set gb1 [lindex $barsA end 1]
r poly $gb0 [expr {$Y2 - 2.94}] $gb1 [expr {$Y2 - 2.61}]
r poly $gb0 [expr {$Y2 + 2.61}] $gb1 [expr {$Y2 + 2.94}]
r li $gb0 [expr {$Y2 - 3.25}] $gb1 [expr {$Y2 - 2.69}]
r li $gb0 [expr {$Y2 + 2.69}] $gb1 [expr {$Y2 + 3.10}]
r mcon [expr {$gb0 + 0.05}] [expr {$Y2 + 2.80}] [expr {$gb1 - 0.05}] [expr {$Y2 + 2.97}]
r m1 $xl0 [expr {$Y2 + 2.66}] $xr1 [expr {$Y2 + 3.40}]
foreach sn $src { pad [lindex $sn 0] [expr {$Y2 - 3.165}] }
r m2 $xl0 [expr {$Y2 - 3.33}] $xr1 [expr {$Y2 - 3.00}]
r m2 $xl0 [expr {$Y2 - 3.33}] $xl1 [expr {$Y2 + 3.40}]
r m2 $xr0 [expr {$Y2 - 3.33}] $xr1 [expr {$Y2 + 3.40}]
r via1 [expr {$xl0 + 0.075}] [expr {$Y2 + 2.80}] [expr {$xl1 - 0.075}] [expr {$Y2 + 3.25}]
r via1 [expr {$xr0 + 0.075}] [expr {$Y2 + 2.80}] [expr {$xr1 - 0.075}] [expr {$Y2 + 3.25}]

# ---- straps: m2 stubs under each strap only, on the row 1 sources and the
# row 2 drains above them; s1 and s1r over row 1, d2r and d2 over row 2
# The s1 and d2 straps are 3.2 um of met3 and the replica's 1.1 um, four
# times the electromigration width for 5 mA and 1.25 mA at 90 C.
set strap [dict create \
    s1  {-2.35 0.85}   s1r {1.25 2.35} \
    d2  [list [expr {$Y2 - 0.85}] [expr {$Y2 + 2.35}]] \
    d2r [list [expr {$Y2 - 2.35}] [expr {$Y2 - 1.25}]] ]
foreach sn $src {
    lassign $sn sx net
    set nets [expr {$net eq "s1" ? {s1 d2} : {s1r d2r}}]
    foreach yc [list 0 $Y2] n $nets {
        r m1 [expr {$sx - 0.13}] [expr {$yc - 2.5}] [expr {$sx + 0.13}] [expr {$yc + 2.5}]
        lassign [dict get $strap $n] y0 y1
        set t0 [expr {max($y0 - 0.15, $yc - 2.5)}]
        set t1 [expr {min($y1 + 0.15, $yc + 2.5)}]
        r via1 [expr {$sx - 0.13}] [expr {$t0 + 0.085}] [expr {$sx + 0.13}] [expr {$t1 - 0.085}]
        r m2 [expr {$sx - 0.14}] $t0 [expr {$sx + 0.14}] $t1
        r via2 [expr {$sx - 0.14}] [expr {$y0 + 0.1}] [expr {$sx + 0.14}] [expr {$y1 - 0.1}]
    }
}

# ---- d1 and d1r links, joined by m2 buses between the two gate lines
set bus [dict create d1r 3.95 d1 4.55]
foreach dn $drn {
    lassign $dn dx net
    r m1 [expr {$dx - 0.115}] 2.4 [expr {$dx + 0.115}] [expr {$Y2 - 2.4}]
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
set ry0 -5.4 ; set ry1 [expr {$Y2 + 3.9}]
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
# dummies: li from the ring across each dummy's strips and gate pad
foreach {sl sr} $dummies {
    if {$sl < 1} { set a $rx0; set b [expr {$sr + 0.085}] } \
    else         { set a [expr {$sl - 0.085}]; set b $rx1 }
    r li $a -2.86 $b -2.35
    r li $a [expr {$Y2 + 2.35}] $b [expr {$Y2 + 2.86}]
}

# ---- straps and port exits past the ring: g1 and vcas west, the rest east
set xs0 [expr {[lindex $src 0 0] - 0.3}]
set xe [expr {$rx1 + 1.0}]
set xw [expr {$rx0 - 1.0}]
dict for {n ys} $strap { r m3 $xs0 [lindex $ys 0] $xe [lindex $ys 1] }
r m2 $xw -3.50 $xl1 -2.90
r m2 $xw [expr {$Y2 + 2.70}] $xl1 [expr {$Y2 + 3.36}]
r via1 [expr {$xr0 + 0.075}] -4.575 [expr {$xr1 - 0.075}] -4.275
r m2 $xr0 -4.65 $xe -4.20

# ---- ports, in the schematic's order
set pins [list \
    d2   metal3 [expr {$xe - 0.5}] [expr {$Y2 + 0.75}] \
    g1   metal2 [expr {$xw + 0.3}] -3.2 \
    s1   metal3 [expr {$xe - 0.5}] -0.75 \
    d2r  metal3 [expr {$xe - 0.5}] [expr {$Y2 - 1.8}] \
    g1r  metal2 [expr {$xe - 0.3}] -4.425 \
    s1r  metal3 [expr {$xe - 0.5}] 1.8 \
    vcas metal2 [expr {$xw + 0.3}] [expr {$Y2 + 3.03}] \
    vss  metal1 $rx0 [expr {$Y2 / 2}] ]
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
