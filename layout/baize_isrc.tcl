set cell baize_isrc
drc off
snap internal
load $cell -force
box 0 0 0 0

proc q {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    set a [expr {min($x1, $x2)}]; set b [expr {max($x1, $x2)}]
    set c [expr {min($y1, $y2)}]; set d [expr {max($y1, $y2)}]
    box [q $a]um [q $c]um [q $b]um [q $d]um
    paint $layer
}
proc lab {net layer x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $net c $layer
}
# wires of a given width along x or y
proc hw {layer x1 x2 y {w 0.29}} { R $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vw {layer x y1 y2 {w 0.29}} { R $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
# local interconnect to metal1
proc mc {x y} {
    R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
# metal1 to metal2, metal2 to metal3, and both
proc v1 {x y} {
    R m1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    R m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    R m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    R m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc v12 {x y} { v1 $x $y; v2 $x $y }
# poly contact with its pad and local interconnect
proc pcon {x y} {
    R poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    R pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# a strip of devices on one diffusion along x, bottom edge y0, width w; items alternate a
# region's net and a gate {L net}; every region is 0.29 wide and contacted over its width.
# Sets reg(TAG) to {x net ...} and gat(TAG) to {x1 x2 net ...}; returns the strip's right end.
proc strip {tag kind x0 y0 w items} {
    global reg gat
    set reg($tag) {}
    set gat($tag) {}
    set x $x0
    foreach it $items {
        if {[llength $it] == 1} {
            lappend reg($tag) [expr {$x + 0.145}] $it
            set x [expr {$x + 0.29}]
        } else {
            lassign $it l net
            lappend gat($tag) $x [expr {$x + $l}] $net
            set x [expr {$x + $l}]
        }
    }
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
    R $diff $x0 $y0 $x [expr {$y0 + $w}]
    foreach {a b net} $gat($tag) {
        R poly $a [expr {$y0 - 0.13}] $b [expr {$y0 + $w + 0.13}]
        if {$kind eq "ph"} { R pfethvt $a $y0 $b [expr {$y0 + $w}] }
    }
    set m [expr {$w >= 0.37 ? 0.1 : ($w - 0.17) / 2}]
    foreach {xc net} $reg($tag) {
        R $cont [expr {$xc - 0.085}] [expr {$y0 + $m}] [expr {$xc + 0.085}] [expr {$y0 + $w - $m}]
        R li [expr {$xc - 0.085}] [expr {$y0 + $m - 0.08}] [expr {$xc + 0.085}] [expr {$y0 + $w - $m + 0.08}]
    }
    return $x
}

# unit array: rows bottom up, each point-symmetric with its partner about the array's centre;
# g0 (one unit) and a base unit share the centre pair, the half unit's two units straddle it
# F base, 0 to 4 trim group, R reference branch, H half unit, D dummy
set pattern {
    F4F44F4F
    4F4FF4F4
    3R3RR3R3
    DF2H012F
    F21FH2FD
    3R3RR3R3
    4F4FF4F4
    F4F44F4F
}
array set unit {
    F {MUfix_ vdd ufix} 0 {MUg0_ vdd ug0} 1 {MUg1_ vdd ug1} 2 {MUg2_ vdd ug2}
    3 {MUg3_ vdd ug3} 4 {MUg4_ vdd ug4} R {MPR vdd ra}
}
set half {{vdd uh1} {uh1 uhalf}}
# sources on one vdd line a row to the array's left edge, drains to the right on metal2
set m1nets {vdd}
set m2nets {ufix ug4 ug3 ra ug2 ug1 ug0 uhalf uh1}

set px 4.85
set ax 8.0
proc X {c} { global px ax; expr {$ax + $c * $px} }
set pitch 0.45

# the units of each row, their contacts' nets and the lines over the row
set r 0
foreach row $pattern {
    incr r
    set c 0
    set lines1 {}
    set lines2 {}
    foreach k [split $row ""] {
        incr c
        set kind($r,$c) $k
        switch $k {
            D { set nets {vdd vdd} }
            H { set nets [lindex $half 0]; set half [lrange $half 1 end] }
            default { set nets [lrange $unit($k) 1 2] }
        }
        set cellnets($r,$c) $nets
        if {$k eq "D"} continue
        foreach n $nets {
            if {$n in $m1nets && $n ni $lines1} { lappend lines1 $n }
            if {$n in $m2nets && $n ni $lines2} { lappend lines2 $n }
        }
    }
    set lines($r) [concat $lines1 $lines2]
}

# heights: tap and bar, dummy row, vpg bar, unit rows, dummy row, bar and tap
set ytap 44.3
set ypb [expr {$ytap + 0.65}]
set yb(0) [expr {$ypb + 0.6}]
set yvpg [expr {$yb(0) + 1.34}]
set yb(1) [expr {$yvpg + 0.5}]
for {set r 1} {$r <= 8} {incr r} {
    set i 0
    foreach n $lines($r) {
        set ly($r,$n) [expr {$yb($r) + 0.2 + $pitch * $i}]
        incr i
    }
    set top [expr {$yb($r) + 0.2 + $pitch * ($i - 1)}]
    # 1.47 at least, so the gate under an inner dummy still overhangs its diffusion by 0.13,
    # and 1.85 in a row with a dummy, above which the vpg column is bridged in the gap
    set hmin [expr {[string first D [lindex $pattern [expr {$r - 1}]]] >= 0 ? 1.85 : 1.47}]
    set yb([expr {$r + 1}]) [expr {max($yb($r) + $hmin, $top + 0.3)}]
}
set ypt [expr {$yb(9) + 1.2}]
set ytapt [expr {$ypt + 0.6}]

# every slot's diffusion, the dummies' contacts on vertical strips
set xl [X 0]
set xr [expr {[X 9] + 4.58}]
for {set r 0} {$r <= 9} {incr r} {
    for {set c 0} {$c <= 9} {incr c} {
        set x [X $c]
        R pdiff $x $yb($r) [expr {$x + 4.58}] [expr {$yb($r) + 1}]
        foreach xc [list [expr {$x + 0.145}] [expr {$x + 4.435}]] {
            R pdc [expr {$xc - 0.085}] [expr {$yb($r) + 0.1}] [expr {$xc + 0.085}] [expr {$yb($r) + 0.9}]
            R li [expr {$xc - 0.085}] [expr {$yb($r) + 0.02}] [expr {$xc + 0.085}] [expr {$yb($r) + 0.98}]
        }
    }
}
# dummy columns: poly and contact strips from bar to bar
foreach c {0 9} {
    set x [X $c]
    R poly [expr {$x + 0.29}] $ypb [expr {$x + 4.29}] [expr {$ypt + 0.4}]
    foreach xc [list [expr {$x + 0.145}] [expr {$x + 4.435}]] {
        R li [expr {$xc - 0.085}] $ypb [expr {$xc + 0.085}] [expr {$ypt + 0.4}]
    }
}
# dummy rows: poly pieces and contacts out to the bars
for {set c 1} {$c <= 8} {incr c} {
    set x [X $c]
    R poly [expr {$x + 0.29}] $ypb [expr {$x + 4.29}] [expr {$yb(0) + 1.13}]
    R poly [expr {$x + 0.29}] [expr {$yb(9) - 0.13}] [expr {$x + 4.29}] [expr {$ypt + 0.4}]
    foreach xc [list [expr {$x + 0.145}] [expr {$x + 4.435}]] {
        R li [expr {$xc - 0.085}] $ypb [expr {$xc + 0.085}] [expr {$yb(0) + 0.98}]
        R li [expr {$xc - 0.085}] [expr {$yb(9) + 0.02}] [expr {$xc + 0.085}] [expr {$ypt + 0.4}]
    }
}
# bars: n-tap, poly tied to it, local interconnect over both
foreach {yt yp} [list $ytap $ypb $ytapt $ypt] {
    R poly $xl $yp $xr [expr {$yp + 0.4}]
    R nsd $xl $yt $xr [expr {$yt + 0.45}]
    R li $xl [expr {min($yt, $yp) + 0.05}] $xr [expr {max($yt, $yp) + 0.4}]
    R nsc [expr {$xl + 0.2}] [expr {$yt + 0.14}] [expr {$xr - 0.2}] [expr {$yt + 0.31}]
    for {set c 0} {$c <= 9} {incr c} {
        set x [expr {[X $c] + 2.29}]
        R pc [expr {$x - 0.085}] [expr {$yp + 0.115}] [expr {$x + 0.085}] [expr {$yp + 0.285}]
    }
}
# vpg: the units' gates, one poly column a slot joined by a bar under the array
R poly [expr {[X 1] + 0.29}] $yvpg [expr {[X 8] + 4.29}] [expr {$yvpg + 0.4}]
# a dummy inside the array (at a row's end) gets a poly piece of its own, bridged to the
# dummy column beside it; the vpg column above it is bridged to its inner neighbour
for {set c 1} {$c <= 8} {incr c} {
    set y1 $yvpg
    for {set r 1} {$r <= 8} {incr r} {
        if {$kind($r,$c) ne "D"} continue
        if {$c != 1 && $c != 8} { error "a dummy inside the array must stand at a row's end" }
        set x [X $c]
        if {$r > 1} { R poly [expr {$x + 0.29}] $y1 [expr {$x + 4.29}] [expr {$yb($r) - 0.34}] }
        R poly [expr {$x + 0.29}] [expr {$yb($r) - 0.13}] [expr {$x + 4.29}] [expr {$yb($r) + 1.3}]
        set xo [expr {$c == 1 ? [X 0] + 4.0 : [X 9] + 0.58}]
        R poly [expr {$c == 1 ? $xo : $x + 4.0}] [expr {$yb($r) + 1.075}] [expr {$c == 1 ? $x + 0.58 : $xo}] [expr {$yb($r) + 1.3}]
        set y1 [expr {$yb($r) + 1.51}]
        set yr [expr {$yb([expr {$r + 1}]) - 0.3}]
        set xi [expr {$c == 1 ? [X 2] + 0.58 : [X 7] + 4.0}]
        R poly [expr {min($x + 2.29, $xi)}] $yr [expr {max($x + 2.29, $xi)}] [expr {$yr + 0.22}]
    }
    R poly [expr {[X $c] + 0.29}] $y1 [expr {[X $c] + 4.29}] [expr {$yb(8) + 1.13}]
}

# bus lines: sources left of the array, drains right of it
set i 0
foreach n $m1nets { set bx($n) [expr {$xl - 0.8 - 0.7 * $i}]; incr i }
set i 0
foreach n $m2nets { set bx($n) [expr {$xr + 0.8 + 0.7 * $i}]; incr i }
proc bus {net y} { global by; lappend by($net) $y }

# units: each contact up its strip to its line; sources gathered left, drains right
for {set r 1} {$r <= 8} {incr r} {
    for {set c 1} {$c <= 8} {incr c} {
        set x [X $c]
        lassign $cellnets($r,$c) ns nd
        if {$kind($r,$c) eq "D"} {
            # a dummy inside the array stands at a row's end: both contacts on the dummy column
            # beside it
            set x1 [expr {$c == 1 ? [X 0] + 4.35 : $x + 0.06}]
            set x2 [expr {$c == 1 ? $x + 4.52 : [X 9] + 0.23}]
            R li $x1 [expr {$yb($r) + 0.35}] $x2 [expr {$yb($r) + 0.65}]
            continue
        }
        foreach xc [list [expr {$x + 0.145}] [expr {$x + 4.435}]] n [list $ns $nd] {
            set y $ly($r,$n)
            R li [expr {$xc - 0.085}] [expr {$yb($r) + 0.02}] [expr {$xc + 0.085}] [expr {max($yb($r) + 0.98, $y + 0.1)}]
            mc $xc $y
            if {$n in $m2nets} { v1 $xc $y }
            lappend span($r,$n) $xc
        }
    }
    foreach n $lines($r) {
        set xs $span($r,$n)
        set y $ly($r,$n)
        if {$n in $m1nets} {
            hw m1 [expr {$bx($n) - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] $y
            v12 $bx($n) $y
        } else {
            hw m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$bx($n) + 0.19}] $y 0.26
            v2 $bx($n) $y
        }
        bus $n $y
    }
}

# vdd bus of the array's source lines, joined to both tap bars
foreach yt [list [expr {$ytap + 0.2}] [expr {$ytapt + 0.2}]] {
    v12 $bx(vdd) $yt
    bus vdd $yt
}

# steering pfets and cascodes under the array, in strips with their lines above them; the
# cascodes' lines run right on metal2, the steering lines on metal1 over to the cascodes' drains
set ytop [expr {$ytap - 7.7}]
proc bandy {i} { global ytap pitch; expr {$ytap - 0.6 - $pitch * $i} }
set cband {ufix ug4 ug3 ug2 ug1 ug0 ra uhalf vpg}
set sband {vss sum dg4 dg3 dg2 dg1 dg0 dhalf}
proc slot {n} {
    global cband sband
    set i [lsearch $cband $n]
    if {$i < 0} { set i [expr {[lsearch $sband $n] + 8}] }
    bandy $i
}

# steering: each group's drain between its switch to sum and its switch to the dump (vss)
set items {
    vss {0.15 t0} dg0 {0.15 t0b} sum {0.15 t1b} dg1 {0.15 t1} vss {0.15 t2} dg2 {0.15 t2b}
    sum {0.15 t3b} dg3 {0.15 t3} vss {0.15 t4} dg4 {0.15 t4b} sum {0.15 halfb} dhalf {0.15 half}
    vss
}
set xsw [strip st p 8.6 [expr {$ytop - 1}] 1 $items]

# cascode regions: a group's own drain between two fingers; the base group's drain is sum
proc cas_items {seq} {
    set items {}
    set prev {}
    foreach n $seq {
        if {$prev ne ""} { lappend items {0.5 vcas} }
        lappend items $n
        set prev $n
    }
    return $items
}
set x 27.0
set xcas0 $x
set cstrips {
    mpcr 2 {ra vpg ra vpg ra}
    fix2 2 {ufix sum ufix sum ufix sum ufix sum ufix sum ufix}
    fix1 1 {ufix sum}
    g4 2 {ug4 dg4 ug4 dg4 ug4 dg4 ug4 dg4 ug4}
    g3 2 {ug3 dg3 ug3 dg3 ug3}
    g2 2 {ug2 dg2 ug2}
    g1 2 {ug1 dg1}
    g0 1 {ug0 dg0}
    gh 0.5 {uhalf dhalf}
}
set ctags {}
foreach {tag w seq} $cstrips {
    lappend ctags $tag
    set xcas [strip $tag p $x [expr {$ytop - $w}] $w [cas_items $seq]]
    set x [expr {$xcas + 0.4}]
}
puts "steering ends $xsw, cascodes $xcas0 to $xcas"

# regions up to their lines; sum leaves the base group's first region upwards, the rest below
foreach tag [concat st $ctags] {
    foreach {xc n} $reg($tag) {
        if {$n eq "sum" && $tag ne "st" && $xc != [lindex $reg(fix2) 2]} continue
        set y [slot $n]
        R li [expr {$xc - 0.085}] [expr {$ytop - 0.3}] [expr {$xc + 0.085}] [expr {$y + 0.1}]
        mc $xc $y
        if {$n in $cband} { v1 $xc $y }
        lappend span($n) $xc
    }
}
set xsh 24.8
foreach n $sband {
    set y [slot $n]
    set xs $span($n)
    set xz [expr {$n eq "vss" ? $xsh + 0.17 : [tcl::mathfunc::max {*}$xs] + 0.145}]
    hw m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] $xz $y
}
set yvssband [slot vss]
v1 $xsh $yvssband
foreach n $cband {
    set y [slot $n]
    set xs $span($n)
    if {$n eq "vpg"} {
        set xvpg [expr {$xcas0 - 1.2}]
        hw m2 [expr {$xvpg - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y 0.26
        set yvpgband $y
    } else {
        hw m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$bx($n) + 0.19}] $y 0.26
        v2 $bx($n) $y
        bus $n $y
    }
}

# steering gates: each contacted below its finger, every other one lower so that neighbours'
# contacts keep apart
proc combs {tag y0} {
    global gat comb
    set groups {}
    foreach {a b net} $gat($tag) {
        if {[llength $groups] && [lindex $groups end 2] eq $net} {
            lset groups end 1 $b
            lset groups end 3 [concat [lindex $groups end 3] [expr {($a + $b) / 2}]]
        } else {
            lappend groups [list $a $b $net [expr {($a + $b) / 2}]]
        }
    }
    set level 0
    foreach g $groups {
        lassign $g a b net mids
        R poly $a [expr {$y0 - 0.5}] $b [expr {$y0 - 0.13}]
        set xm [lindex $mids [expr {[llength $mids] / 2}]]
        set y [expr {$y0 - 0.35 - 0.65 * $level}]
        R poly [expr {$xm - 0.075}] $y [expr {$xm + 0.075}] [expr {$y0 - 0.13}]
        pcon $xm $y
        mc $xm $y
        lappend comb($net) $xm $y
        set level [expr {1 - $level}]
    }
}
combs st [expr {$ytop - 1}]

# cascode gates: one bar under every strip; sum below it
set ycb [expr {$ytop - 2.5}]
R poly $xcas0 $ycb [expr {$xcas - 0.29}] [expr {$ycb + 0.3}]
foreach {tag w seq} $cstrips {
    foreach {a b net} $gat($tag) { R poly $a $ycb $b [expr {$ytop - $w}] }
}
set ysum [expr {$ytop - 2.85}]
foreach tag {fix2 fix1} {
    foreach {xc n} $reg($tag) {
        if {$n ne "sum"} continue
        R li [expr {$xc - 0.085}] [expr {$ysum - 0.1}] [expr {$xc + 0.085}] [expr {$ytop - 0.3}]
        mc $xc $ysum
        lappend sumx $xc
    }
}
set xvcas [expr {$xcas0 - 0.5}]
set xg [expr {[lindex $reg(mpcr) 0] + 0.395}]
pcon $xg [expr {$ycb + 0.15}]
mc $xg [expr {$ycb + 0.15}]
hw m1 [expr {$xvcas - 0.17}] $xg [expr {$ycb + 0.15}]
v1 $xvcas [expr {$ycb + 0.15}]

# vpg off the array's bar and down the channel beside vcas
pcon $xvpg [expr {$yvpg + 0.17}]
mc $xvpg [expr {$yvpg + 0.17}]
v1 $xvpg [expr {$yvpg + 0.17}]

R nwell [expr {$xl - 0.5}] [expr {$ytap - 0.3}] [expr {$xr + 0.5}] [expr {$ytapt + 0.75}]
R nwell 8.0 [expr {$ytop - 3.1}] [expr {$xcas + 0.5}] [expr {$ytap - 0.2}]

# vcas diode MPB under the cascodes' right half, gate and drain joined by a local bar
set yp0 30.9
strip mpb p 28.0 $yp0 0.42 {vcas {10 vcas} vdd}
R poly 28.29 [expr {$yp0 - 0.5}] 28.9 [expr {$yp0 - 0.13}]
pcon 28.6 [expr {$yp0 - 0.35}]
R li 28.06 [expr {$yp0 - 0.52}] 28.23 [expr {$yp0 + 0.3}]
R li 28.06 [expr {$yp0 - 0.52}] 28.685 [expr {$yp0 - 0.35}]
mc 28.145 [expr {$yp0 - 0.4}]
hw m1 [expr {$xvcas - 0.17}] 28.145 [expr {$yp0 - 0.4}]
v1 $xvcas [expr {$yp0 - 0.4}]
R li 38.35 [expr {$yp0 + 0.3}] 38.52 [expr {$yp0 + 0.95}]
mc 38.435 [expr {$yp0 + 0.85}]
set yvddp [expr {$yp0 + 0.85}]

# nfet mirror (7 : 4 : 1, L = 8) in three strips: MND, MNR and MNC with their sources shared;
# each strip's gate bar joins the diodes' drains where they cross it
set xm0 28.0
set mstrips {
    A 18.0 up   {vss ibn vss vpg vss}
    B 22.5 down {vss ibn vss vpg vss}
    C 26.0 up   {vcas vss ibn vss ibn}
}
set mband(up,A) {21.05 21.5}
set mband(down,B) {21.05 21.5}
set mband(up,C) {29.6 29.15}
foreach {tag y0 side seq} $mstrips {
    set items {}
    set prev {}
    foreach n $seq {
        if {$prev ne ""} { lappend items {8 ibn} }
        lappend items $n
        set prev $n
    }
    strip m$tag n $xm0 $y0 2 $items
    if {$side eq "up"} {
        set yb0 [expr {$y0 + 2.3}]; set ytap0 [expr {$y0 - 1.0}]
        foreach {a b net} $gat(m$tag) { R poly $a [expr {$y0 + 2}] $b [expr {$yb0 + 0.3}] }
    } else {
        set yb0 [expr {$y0 - 0.6}]; set ytap0 [expr {$y0 + 2.5}]
        foreach {a b net} $gat(m$tag) { R poly $a $yb0 $b $y0 }
    }
    set xe [expr {$xm0 + 4 * 8 + 5 * 0.29}]
    R poly [expr {$xm0 - 0.1}] $yb0 [expr {$xe + 0.1}] [expr {$yb0 + 0.3}]
    lassign $mband($side,$tag) yl1 yl2
    foreach {xc n} $reg(m$tag) {
        switch $n {
            vss {
                set ya [expr {$side eq "up" ? $ytap0 + 0.25 : $y0 + 1.0}]
                set yz [expr {$side eq "up" ? $y0 + 1.0 : $ytap0 + 0.25}]
                R li [expr {$xc - 0.085}] $ya [expr {$xc + 0.085}] $yz
            }
            default {
                set y [expr {$n eq "ibn" ? $yl2 : $yl1}]
                R li [expr {$xc - 0.085}] [expr {min($y, $y0 + 1.0)}] [expr {$xc + 0.085}] [expr {max($y, $y0 + 1.0)}]
                mc $xc $y
                lappend mspan($n,$y) $xc
                if {$n eq "ibn"} {
                    R pc [expr {$xc - 0.085}] [expr {$yb0 + 0.065}] [expr {$xc + 0.085}] [expr {$yb0 + 0.235}]
                }
            }
        }
    }
}
# p taps under A and between B and C
foreach yt {17.0 25.0} {
    R psd [expr {$xm0 - 0.2}] $yt [expr {$xe + 0.2}] [expr {$yt + 0.5}]
    R psc $xm0 [expr {$yt + 0.165}] $xe [expr {$yt + 0.335}]
    R li [expr {$xm0 - 0.1}] [expr {$yt + 0.085}] [expr {$xe + 0.1}] [expr {$yt + 0.415}]
}
# bias lines from the channel, ibn joined at the right end and down to its port
foreach key [array names mspan] {
    lassign [split $key ,] n y
    set xs $mspan($key)
    set xa [tcl::mathfunc::min {*}$xs]
    switch $n {
        vpg { set xa [expr {$xvpg - 0.17}]; v1 $xvpg $y }
        vcas { set xa [expr {$xvcas - 0.17}]; v1 $xvcas $y }
    }
    set xz [expr {$n eq "ibn" ? $xe + 0.6 : [tcl::mathfunc::max {*}$xs] + 0.145}]
    hw m1 $xa $xz $y
    if {$n eq "ibn"} { v1 [expr {$xe + 0.6}] $y; lappend ibny $y }
}
set xibn [expr {$xe + 0.6}]
vw m2 $xibn 15.85 [tcl::mathfunc::max {*}$ibny] 0.26
vw m2 $xvpg 21.05 [expr {$yvpg + 0.17}] 0.26
vw m2 $xvcas [expr {$yp0 - 0.4}] [expr {$ycb + 0.15}] 0.26
vw m2 $xvcas 29.15 [expr {$yp0 - 0.4}] 0.26
R nwell 27.5 30.3 40.0 [expr {$ytop - 3.0}]

# logic: islands of regions 0.6 wide and gates, an n row and a p row sharing each gate's poly;
# a region is {nnet pnet}, "-" leaving that side uncontacted; rows are {bottom top kind}, or
# empty where an island has none; a gate is a net, or {nnet pnet} for split poly
proc island {tag x0 items nrow prow} {
    global reg gat
    set reg($tag) {}
    set gat($tag) {}
    set x $x0
    set expect region
    foreach it $items {
        if {$expect eq "region"} {
            lappend reg($tag) [expr {$x + 0.3}] $it
            set x [expr {$x + 0.6}]
            set expect gate
        } else {
            set l [expr {[llength $it] == 3 ? [lindex $it 2] : 0.15}]
            lappend gat($tag) $x [expr {$x + $l}] [lrange $it 0 1]
            set x [expr {$x + $l}]
            set expect region
        }
    }
    foreach row [list $nrow $prow] side {0 1} {
        if {![llength $row]} continue
        lassign $row yb yt kind
        R [expr {$side ? "pdiff" : "ndiff"}] $x0 $yb $x $yt
        set cont [expr {$side ? "pdc" : "ndc"}]
        foreach {xc nets} $reg($tag) {
            if {[lindex $nets $side] eq "-"} continue
            R $cont [expr {$xc - 0.085}] [expr {$yb + 0.1}] [expr {$xc + 0.085}] [expr {$yt - 0.1}]
            R li [expr {$xc - 0.085}] [expr {$yb + 0.02}] [expr {$xc + 0.085}] [expr {$yt - 0.02}]
        }
        foreach {a b nets} $gat($tag) {
            R poly $a [expr {$yb - 0.13}] $b [expr {$yt + 0.13}]
            if {$kind eq "hvt"} { R pfethvt $a $yb $b $yt }
        }
    }
    # shared gates run across the gap between the rows
    if {[llength $nrow] && [llength $prow]} {
        foreach {a b nets} $gat($tag) {
            if {[lindex $nets 0] eq [lindex $nets 1]} {
                R poly $a [lindex $nrow 1] $b [lindex $prow 0]
            }
        }
    }
    return $x
}
proc gx {tag i} { global gat; set a [lindex $gat($tag) [expr {3 * $i}]]; set b [lindex $gat($tag) [expr {3 * $i + 1}]]; expr {($a + $b) / 2} }
proc rx {tag i} { global reg; lindex $reg($tag) [expr {2 * $i}] }
proc lv {x y1 y2} { R li [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}] }
proc gcon {x y} { pcon $x $y; mc $x $y }

# logic tier: n row (top 25.0) under an hvt p row (27.46 to 28.3), gate contacts between them
set lp {27.46 28.3 hvt}
set lv_in 25.3; set lv_sel 25.75; set lv_selb 26.2; set lv_chg 26.65; set lv_en 27.1
set nq [list 24.58 25.0 n]
set nh [list 24.16 25.0 n]
island I1 1.2 {{t0b t0b} {t0 t0} {vss vdd} {t1 t1} {t1b t1b}} $nq $lp
island I2 3.9 {{t2b t2b} {t2 t2} {vss vdd} {t3 t3} {t3b t3b}} $nq $lp
island I3 6.6 {{t4b t4b} {t4 t4} {vss vdd} {half half} {halfb halfb}} $nq $lp
island I4 9.3 {{selb selb} {sel sel} {vss vdd} {en en} {enb enb}} $nq $lp
island I5 12.0 {{gr gr} {chg chg} {ngr vdd} {selb selb} {vss gr}} $nh $lp
island I6 14.7 {{vss ge} {sel sel} {nge vdd} {chg chg} {ge ge}} $nh $lp
island I7 20.0 {{- vcas} {en en 1.0} {- vdd} {en en 1.0} {- vpg}} {} {27.88 28.3 hvt}

# supplies: vss under the n row on a p tap, vdd over the p row
set yvss 23.7
set yvdd 28.7
R psd 0.9 [expr {$yvss - 0.15}] 24.4 [expr {$yvss + 0.15}]
R psc 1.05 [expr {$yvss - 0.085}] 24.25 [expr {$yvss + 0.085}]
R li 0.95 [expr {$yvss - 0.12}] 24.35 [expr {$yvss + 0.12}]
hw m1 0.6 24.96 $yvss
foreach x {1.5 6.0 12.0 18.0 24.0} { mc $x $yvss }
hw m1 0.6 [expr {[rx I7 1] + 0.145}] $yvdd
foreach tag {I1 I2 I3 I4 I5 I6 I7} {
    foreach {xc nets} $reg($tag) {
        lassign $nets nn pn
        if {$nn eq "vss"} { lv $xc $yvss 24.9 }
        if {$pn eq "vdd"} { lv $xc 27.5 $yvdd; mc $xc $yvdd }
    }
}
# n tap for the logic's well, between its islands and the bias pfets
R nsd 17.2 27.6 19.6 28.3
R nsc 17.3 27.8 19.5 28.1
R li 17.22 27.75 19.58 28.15
foreach x {17.6 18.4 19.2} { lv $x 27.9 $yvdd; mc $x $yvdd }
R nsd 0.65 28.55 1.0 29.35
R nsc 0.74 28.7 0.91 29.2
R li 0.74 28.62 0.91 29.28
mc 0.825 28.9
R nwell 0.35 27.0 24.3 29.6

# steering gates: one metal1 track a net over the vdd line, a metal2 riser to each gate; the
# inputs come up from the bottom edge, their inverses from the inverters' outputs
set ybot 15.1
set gtrack {
    halfb 29.15 t0b 29.6 t1b 30.05 t2b 30.5 t3b 30.95 t4b 31.4
    t0 31.85 t1 32.3 t2 32.75 t3 33.2 t4 33.65 half 34.1
}
proc gtrack {net xs} {
    global comb gtrack
    set y [dict get $gtrack $net]
    foreach {xg yg} $comb($net) {
        lappend xs $xg
        v1 $xg $y
        v1 $xg $yg
        vw m2 $xg $y $yg 0.26
    }
    hw m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.17}] [expr {[tcl::mathfunc::max {*}$xs] + 0.17}] $y
}
foreach {tag i net} {I1 0 t0 I1 1 t1 I2 0 t2 I2 1 t3 I3 0 t4 I3 1 half} {
    set x [gx $tag $i]
    set y [dict get $gtrack $net]
    gcon $x $lv_in
    v1 $x $lv_in
    v1 $x $y
    vw m2 $x $ybot $y 0.26
    set port($net) $x
    gtrack $net [list $x]
}
foreach {tag i net} {I1 0 t0b I1 2 t1b I2 0 t2b I2 2 t3b I3 0 t4b I3 2 halfb} {
    set x [rx $tag $i]
    set y [dict get $gtrack $net]
    lv $x 24.7 [expr {$y + 0.1}]
    mc $x $y
    gtrack $net [list $x]
}

# gate tracks between the rows, each leaving on a riser between the logic and the bias pfets
set xexit {en 17.4 chg 18.0 selb 18.6 sel 19.2}
foreach {net lvl pins} [list \
        en $lv_en [list [gx I4 1] [gx I7 0] [gx I7 1]] \
        chg $lv_chg [list [gx I5 0] [gx I6 1]] \
        selb $lv_selb [list [gx I5 1]] \
        sel $lv_sel [list [gx I4 0] [gx I6 0]]] {
    set xs [list [dict get $xexit $net]]
    foreach x $pins { gcon $x $lvl; lappend xs $x }
    if {$net eq "selb"} { set x [rx I4 0]; lv $x 24.9 [expr {$lvl + 0.1}]; mc $x $lvl; lappend xs $x }
    hw m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {[tcl::mathfunc::max {*}$xs] + 0.17}] $lvl
    v1 [dict get $xexit $net] $lvl
}
# enb, gr and ge leave downwards; gr and ge join their p drains under the gates
foreach {tag i} {I4 2 I5 0 I6 2} {
    set x [rx $tag $i]
    mc $x $lv_in
    v1 $x $lv_in
}
foreach {tag a b} {I5 0 2 I6 0 2} {
    lv [rx $tag $b] [expr {$lv_in - 0.085}] 27.5
    lv [rx $tag $a] [expr {$lv_in - 0.085}] 27.5
    R li [expr {[rx $tag $a] - 0.085}] [expr {$lv_in - 0.085}] [expr {[rx $tag $b] + 0.085}] [expr {$lv_in + 0.085}]
}
foreach {tag i} {I1 0 I1 2 I2 0 I2 2 I3 0 I3 2 I4 0 I4 2 I5 0 I6 2} {
    lv [rx $tag $i] 24.9 27.5
}

# bias pfets MEP1 and MEP2 at the logic's right end: vcas and vpg over to the channel
foreach i {0 1} { R poly [expr {[gx I7 $i] - 0.5}] 26.9 [expr {[gx I7 $i] + 0.5}] 27.88 }
set xv [rx I7 0]
lv $xv 27.9 29.25
mc $xv 29.15
hw m1 [expr {$xv - 0.145}] [expr {$xvcas + 0.17}] 29.15
v1 $xvcas 29.15
set xv [rx I7 2]
lv $xv 27.9 29.7
mc $xv 29.6
hw m1 [expr {$xv - 0.145}] [expr {$xvpg + 0.17}] 29.6
v1 $xvpg 29.6

# steering, discharge, Kelvin switches and MEN1 under the logic: n row on top, sharing the
# logic's vss line, p row below; split gates where the n and p devices differ
set cn1 [list 22.2 23.2 n]
set cp [list 17.75 19.75 p]
set lc_n 21.9; set lc_t1 21.45; set lc_t2 21.0; set lc_t3 20.55; set lc_p 20.1
island MM 9.3 {{ibn sum} {enb chg} {vss vss}} [list 22.78 23.2 n] $cp
island SD 11.25 {{fref fref} {dis gr} {vss sum} {dis ge} {fel fel}} $cn1 $cp
island K1 13.95 {{kel kref} {sel sel} {sense sense} {selb selb} {kref kel}} $cn1 $cp
R nsd 8.5 17.8 9.0 19.7
R nsc 8.665 17.9 8.835 19.6
R li 8.665 17.82 8.835 19.68
mc 8.75 18.75
hw m1 0.6 8.9 18.75
R nwell 8.2 17.45 16.4 20.05

# supplies
foreach {tag i} {MM 1 SD 1} { lv [rx $tag $i] 22.3 $yvss }
lv [rx MM 1] 17.8 22.9
R li [expr {[rx MM 1] - 0.085}] 22.2 [expr {[rx MM 1] + 0.085}] 22.9
# split gates: n halves down to their contacts, p halves up to theirs
proc split {tag i yn yp {ytop_n 22.2}} {
    set x [gx $tag $i]
    if {$yn ne ""} { R poly [expr {$x - 0.075}] $yn [expr {$x + 0.075}] $ytop_n }
    if {$yp ne ""} { R poly [expr {$x - 0.075}] 19.75 [expr {$x + 0.075}] $yp }
}
# MEN1 (enb) and MSD (chg)
split MM 0 $lc_n $lc_p 22.78
gcon [gx MM 0] $lc_n
gcon [gx MM 0] $lc_t2
R poly [expr {[gx MM 0] - 0.075}] 19.75 [expr {[gx MM 0] + 0.075}] $lc_t2
# discharge gates joined under the n row, contacted left of the island
split SD 0 $lc_n $lc_p
split SD 1 $lc_n $lc_t3
R poly [expr {[gx SD 0] - 0.075}] [expr {$lc_n - 0.15}] [expr {[gx SD 1] + 0.075}] [expr {$lc_n + 0.15}]
set xdis 10.95
R poly $xdis [expr {$lc_n - 0.15}] [gx SD 0] [expr {$lc_n + 0.15}]
R poly [expr {$xdis - 0.135}] $lc_t1 [expr {$xdis + 0.135}] $lc_n
gcon $xdis $lc_t1
gcon [gx SD 0] $lc_p
gcon [gx SD 1] $lc_t3
# Kelvin gates on the tracks
gcon [gx K1 0] $lc_t1
gcon [gx K1 1] $lc_p

# fref and fel through the gap, sense too
foreach {tag i} {SD 0 SD 2 K1 1} { lv [rx $tag $i] 19.7 22.3 }
# sum down from the p row
set ysum 16.75
set yibn 15.85
lv [rx SD 1] [expr {$ysum - 0.1}] 19.7
lv [rx MM 0] [expr {$ysum - 0.1}] 19.7

# the logic's outputs and tracks to the cluster's gates
# enb
set x [rx I4 2]
vw m2 $x $lc_n $lv_in 0.26
v1 $x $lc_n
hw m1 [expr {[gx MM 0] - 0.145}] [expr {$x + 0.17}] $lc_n
# gr
set x [rx I5 0]
vw m2 $x $lc_p $lv_in 0.26
v1 $x $lc_p
hw m1 [expr {[gx SD 0] - 0.145}] [expr {$x + 0.17}] $lc_p
# ge
set x [rx I6 2]
vw m2 $x $lc_t3 $lv_in 0.26
v1 $x $lc_t3
hw m1 [expr {[gx SD 1] - 0.145}] [expr {$x + 0.17}] $lc_t3
# chg on to MSD and the port
set x [dict get $xexit chg]
vw m2 $x $ybot $lv_chg 0.26
v1 $x $lc_t2
hw m1 [expr {[gx MM 0] - 0.145}] [expr {$x + 0.17}] $lc_t2
set port(chg) $x
# sel to the Kelvin switches and the port
set x [dict get $xexit sel]
vw m2 $x $ybot $lv_sel 0.26
v1 $x $lc_t1
hw m1 [expr {[gx K1 0] - 0.145}] [expr {$x + 0.17}] $lc_t1
set port(sel) $x
# selb
set x [dict get $xexit selb]
vw m2 $x $lc_p $lv_selb 0.26
v1 $x $lc_p
hw m1 [expr {[gx K1 1] - 0.145}] [expr {$x + 0.17}] $lc_p
# en to its port
set x [dict get $xexit en]
vw m2 $x $ybot $lv_en 0.26
set port(en) $x
# dis from its port
vw m2 $xdis $ybot $lc_t1 0.26
v1 $xdis $lc_t1
set port(dis) $xdis

# outputs to the bottom edge
foreach {net tag i y} {fref SD 0 18.75 fel SD 2 18.75 sense K1 1 18.75} {
    set x [rx $tag $i]
    mc $x $y
    v1 $x $y
    vw m2 $x $ybot $y 0.26
    set port($net) $x
}
# Kelvin: kel from the n row's left region and the p row's right one, kref the other way
set xa [rx K1 0]; set xb [rx K1 2]
foreach {net xn xp yp} [list kel $xa $xb 19.35 kref $xb $xa 18.0] {
    mc $xn 22.7
    v1 $xn 22.7
    vw m2 $xn $ybot 22.7 0.26
    mc $xp $yp
    R m1 [expr {$xa - 0.17}] [expr {$yp - 0.12}] [expr {$xb + 0.17}] [expr {$yp + 0.12}]
    v1 $xn $yp
    set port($net) $xn
}

# sum and ibn along the bottom, under the mirror, and up the right edge
set xsumr [expr {$xibn + 1.0}]
hw m1 [expr {[rx MM 0] - 0.145}] [expr {$xsumr + 0.17}] $ysum
foreach x [list [rx MM 0] [rx SD 1]] { mc $x $ysum }
v1 $xsumr $ysum
set ysumt [expr {$ytop - 2.85}]
hw m1 [tcl::mathfunc::min {*}$sumx] [expr {$xsumr + 0.17}] $ysumt
v1 $xsumr $ysumt
vw m2 $xsumr $ysum $ysumt 0.26
# ibn: MEN1's drain down on metal2, along the bottom, up to the mirror's lines
set x [rx MM 0]
mc $x 22.95
v1 $x 22.95
vw m2 $x $yibn 22.95 0.26
v1 $x $yibn
hw m1 [expr {$x - 0.17}] [expr {$xibn + 0.17}] $yibn
v1 $xibn $yibn
vw m2 $xibn $ybot $yibn 0.26
set port(ibn) $xibn

# vss: the shield beside the channel joins the logic's line, the mirror's taps and the
# steering pfets' dump line, and leaves at the bottom edge
vw m2 $xsh $ybot $yvssband 0.26
v1 $xsh $yvss
foreach yt {17.25 25.25} {
    mc [expr {$xm0 + 0.2}] $yt
    hw m1 [expr {$xsh - 0.17}] [expr {$xm0 + 0.3}] $yt
    v1 $xsh $yt
}
set port(vss) $xsh
# a grounded line between sum and ibn, which runs to the mirror's gates
set yshb [expr {($ysum + $yibn) / 2}]
hw m1 [expr {[rx MM 0] + 0.4}] [expr {$xibn + 0.67}] $yshb
v1 $xsh $yshb
# and between the two up the right edge
v1 [expr {$xibn + 0.5}] $yshb
vw m2 [expr {$xibn + 0.5}] $yshb 29.6 0.26

# vdd: a riser at the left edge for the lines of the logic and the cluster's tap, the array's
# tap bars, and MPB's source by metal3 up to the array's lower bar
set xvdd 0.75
foreach y [list $yvdd 18.75] { v1 $xvdd $y }
foreach yt [list [expr {$ytap + 0.2}] [expr {$ytapt + 0.2}]] {
    foreach x [list [expr {$xl + 1.0}] [expr {($xl + $xr) / 2}] [expr {$xr - 1.0}]] { mc $x $yt }
    hw m1 [expr {$xvdd - 0.17}] [expr {$xr - 0.8}] $yt
    v1 $xvdd $yt
}
vw m2 $xvdd $ybot [expr {$ytapt + 0.2}] 0.26
set port(vdd) $xvdd
v12 38.435 $yvddp
v12 38.435 [expr {$ytap + 0.2}]
mc 38.435 [expr {$ytap + 0.2}]
vw m3 38.435 [expr {$yvddp - 0.2}] [expr {$ytap + 0.4}] 0.4

# bus lines
foreach n [array names by] {
    set ys $by($n)
    vw m3 $bx($n) [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
}

# names of inner nets, ports at the bottom edge on metal2
foreach {net x y} [list vpg $xvpg 30.5 vcas $xvcas 30.0 sum $xsumr 25.0 ibn $xibn 20.0] {
    lab $net metal2 $x $y
}
foreach {net tag i} {t0b I1 0 t1b I1 2 t2b I2 0 t3b I2 2 t4b I3 0 halfb I3 2 selb I4 0 enb I4 2 gr I5 0 ge I6 2} {
    lab $net li [rx $tag $i] 26.0
}
lab ngr ndiff [rx I5 1] 24.5
lab nge ndiff [rx I6 1] 24.5
foreach n [concat $m1nets $m2nets] { lab $n metal3 $bx($n) [lindex $by($n) 0] }
set i 0
foreach net {vdd vss en ibn t0 t1 t2 t3 t4 half chg dis sel fref fel kref kel sense} {
    set x $port($net)
    box [q [expr {$x - 0.1}]]um [q $ybot]um [q [expr {$x + 0.1}]]um [q [expr {$ybot + 0.2}]]um
    label $net c metal2
    port make [incr i]
}

select top cell
puts "$cell: [lmap v [box values] { expr {$v / 200.0} }] um"
writeall force
gds write $cell
lef write $cell -hide
quit -noprompt
