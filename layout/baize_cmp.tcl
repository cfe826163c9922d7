source [file join [file dirname [info script]] paint.tcl]
set cell baize_cmp
drc off
snap internal
load $cell -force
box 0 0 0 0

proc q {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
# R, M and the wire procs take y in a drawing frame that Y maps to the cell. Y lowers the latch
# pfets by 0.45, which makes room for the input shield, and everything from the latch nfets down
# by 0.70, which keeps the reset gates' ends off the cross-coupling stubs. R0 paints in the cell's
# own coordinates.
proc Y {y} { expr {$y < -5.6 ? $y - 0.70 : ($y < -3.45 ? $y - 0.45 : $y)} }
proc R0 {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc R {layer x1 y1 x2 y2} {
    set a [expr {min($x1, $x2)}]; set b [expr {max($x1, $x2)}]
    set c [Y [expr {min($y1, $y2)}]]; set d [Y [expr {max($y1, $y2)}]]
    box [q $a]um [q $c]um [q $b]um [q $d]um
    paint $layer
}
# a rectangle and its mirror about x = 0
proc M {layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    R $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}
# vertical wires, narrower here than the shared default
proc vw {layer x y1 y2 {w 0.14}} { R $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc lab {net layer x y} {
    set y [Y $y]
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $net c $layer
}

# wells and taps
R nwell -3.6 -4.78 4.45 6.2
R nwell -4.5 -16.3 4.9 -10.1
# n-taps: under the top vdd rail, beside MI1P, under the right vdd riser, under the logic's rail
R nsd -2.22 4.45 2.5 4.75
R nsc -2.1 4.515 2.38 4.685
R li -2.18 4.515 2.48 4.685
R nsd -3.2 -4.6 -2.85 -3.8
ct nsc -3.025 -4.45 -3.95
R nsd 3.95 -3.75 4.25 -3.3
ct nsc 4.1 -3.61 -3.44
R nsd -4.3 -16.1 4.7 -15.8
R nsc -4.18 -16.035 4.58 -15.865
R li -4.28 -16.035 4.68 -15.865
# p-tap under the grounded rail between the latch and the logic
R psd -4.3 -8.2 4.7 -7.8
R psc -4.18 -8.085 4.58 -7.915
R li -4.28 -8.085 4.68 -7.915

# input quad: units W = 2, L = 0.5, A (M1, inp) and B (M2, inn), A B over B A, so that the
# pair is common-centroid in x and y, with a vdd dummy at each end of both rows
# upper row y 0.85..2.85, lower row -2..0, the tail shared at the axis
foreach {y1 y2} {0.85 2.85 -2.0 0.0} {
    R pdiff -0.91 $y1 0.91 $y2
    M pdiff -2.22 $y1 -1.18 $y2
}
# gates: A left and B right in the upper row, contacted above; B left and A right below
M poly -0.64 0.72 -0.14 3.335
M poly -1.95 0.72 -1.45 3.335
M poly -0.64 -2.485 -0.14 0.13
M poly -1.95 -2.485 -1.45 0.13
foreach {x} {-0.39 0.39 -1.70 1.70} { pcon $x 3.17; pcon $x -2.32 }
# contacts: xp and xn at +-0.785, tail at 0, the dummies' at +-2.095 and +-1.31
foreach {c1 c2} {0.95 2.75 -1.9 -0.1} {
    foreach x {-0.785 0.0 0.785 -2.095 -1.31 1.31 2.095} { ct pdc $x $c1 $c2 }
}
# the dummies' gates and diffusion on one vdd strip each side, up to the top rail
foreach s {-1 1} {
    R li [expr {$s * 2.18}] 3.0 [expr {$s * 1.225}] 3.34
    R li [expr {$s * 2.18}] -2.49 [expr {$s * 1.225}] -2.15
    R li [expr {$s * 2.18}] -2.49 [expr {$s * 2.01}] 4.685
    R li [expr {$s * 1.395}] 2.8 [expr {$s * 1.225}] 3.0
    R li [expr {$s * 1.395}] -2.15 [expr {$s * 1.225}] -1.95
    mc [expr {$s * 2.095}] 4.6
}
# tail: one local-interconnect column through the gap, up on metal2 from the upper row
R li -0.085 -1.98 0.085 2.83
mc 0.0 2.6
v1 0.0 2.6
# drains in the gap: on the left xp above (0.64) and xn below (0.21), on the right the mirror
M li -0.87 0.555 -0.70 0.87
M li -0.87 -0.02 -0.70 0.295
foreach x {-0.785 0.785} { mc $x 0.64; mc $x 0.21 }
# xp: upper left, down beside the tail's column, across it on metal1, lower right
hw m1 -1.205 -0.085 0.64
R m1 -0.315 0.08 -0.085 0.77
hw m1 -0.315 0.93 0.21
# xn: lower left, over xp and the tail on a metal2 bridge, upper right
hw m1 -0.93 -0.63 0.21
v1 -0.63 0.21
v1 0.63 0.64
R m2 -0.70 0.355 0.70 0.495
hw m1 0.47 1.205 0.64
# down to the latch pfets on metal2 beside the lower row
v1 -1.045 0.64
v1 1.045 0.64
M m2 -1.115 -3.85 -0.975 0.64
# inputs: inp on the upper left gate and the lower right one, inn on the other two,
# both up to the top edge on metal2, with no crossing among them
R li -0.475 3.0 -0.305 3.735
R li 0.305 3.0 0.475 4.185
mc -0.39 3.65
mc 0.39 4.1
hw m1 -3.16 0.7 3.65
hw m1 -2.76 0.39 4.1
R li -0.475 -2.935 -0.305 -2.15
R li 0.305 -3.385 0.475 -2.15
mc -0.39 -2.85
mc 0.39 -3.3
# the lower lines run on past the n side's metal2 drop, so that xp and xn each cross both
hw m1 -2.76 2.76 -2.85
hw m1 -3.16 2.76 -3.3
v1 -3.0 3.65
v1 -3.0 -3.3
v1 -2.6 4.1
v1 -2.6 -2.85
vw m2 -3.0 -3.3 6.2
vw m2 -2.6 -2.85 6.2
# their mirror images on the right, tied to vdd, so that xn's drop has the same neighbours as xp's
vw m2 3.0 -3.3 4.6
vw m2 2.6 -2.85 4.6
v1 2.6 4.6
v1 3.0 4.6
# a vdd shield on metal1 between the lower input lines and the latch pfets
R0 m1 -3.56 -3.80 3.16 -3.57
foreach x {-3.4 3.0} {
    R0 m1 [expr {$x - 0.16}] -3.815 [expr {$x + 0.16}] -3.555
    R0 via1 [expr {$x - 0.13}] -3.815 [expr {$x + 0.13}] -3.555
    R0 m2 [expr {$x - 0.13}] -3.845 [expr {$x + 0.13}] -3.525
}
R0 m2 2.93 -3.845 3.07 -3.3

# tail switch and tail pfet
# MT W = 0.5 at the axis: [tail | clkb | ts]
R pdiff -0.14 5.1 0.65 5.6
R poly 0.14 4.97 0.29 5.755
pcon 0.215 5.92
ct pdc 0.0 5.265 5.435
ct pdc 0.49 5.265 5.435
mc 0.0 5.35
v1 0.0 5.35
vw m2 0.0 2.6 5.35
mc 0.49 5.35
# MTL W = 0.42 L = 8 standing, ts at its top, vdd at its foot, gate to vss on a tab
R pdiff 2.9 -3.26 3.32 5.30
R poly 2.77 -2.98 3.45 5.02
R poly 3.45 -2.165 3.785 -1.835
R pc 3.565 -2.085 3.735 -1.915
R li 3.565 -2.165 3.735 -1.835
ct pdc 3.11 5.075 5.245
ct pdc 3.11 -3.205 -3.035
mc 3.11 5.16
R m1 0.345 5.03 3.255 5.48
mc 3.65 -2.0
hw m1 3.65 4.55 -2.0
v1 4.55 -2.0
mc 3.11 -3.12
hw m1 3.11 4.1 -3.12
v1 4.1 -3.12
mc 4.1 -3.525
R m1 3.94 -3.67 4.26 -2.99

# latch pfets M3/M4 (W = 1)
# [xp | M3 (on) | op]  [on | M4 (op) | xn], y -4.6..-3.6
M pdiff -1.06 -4.6 -0.335 -3.6
foreach x {-0.92 -0.46 0.46 0.92} { ct pdc $x -4.5 -3.7 }
# shared gates of M3/M5 (on) and M4/M6 (op)
M poly -0.78 -7.005 -0.63 -3.47
# xp and xn from the quad
M m1 -1.205 -4.01 -0.805 -3.69
foreach x {-1.045 1.045} { v1 $x -3.85 }
foreach x {-0.92 0.92} { mc $x -3.85 }
# cross-coupling: op's poly stub from M4/M6 to a contact beside op (upper), on's from
# M3/M5 beside on (lower)
pcon -0.28 -4.92
R poly -0.415 -4.995 0.78 -4.845
R li -0.545 -5.095 -0.195 -4.745
pcon 0.28 -5.37
R poly -0.78 -5.445 0.415 -5.295
R li 0.195 -5.545 0.545 -5.195
# op and on down to the nfets
M li -0.545 -6.395 -0.375 -3.62
# xp and xn down to their resets
M li -1.005 -5.5 -0.835 -3.62
M li -1.495 -5.5 -0.835 -5.33
M li -1.495 -6.395 -1.325 -5.33

# latch nfets and resets
# [xp MR3 vss M5 op MR1 vss MR2 on M6 vss MR4 xn]: the resets W = 0.5 top-aligned with the
# latch nfets W = 1
R ndiff -1.55 -6.375 1.55 -5.875
M ndiff -1.035 -6.875 -0.375 -6.375
M poly -0.29 -7.545 -0.14 -5.745
M poly -1.27 -7.545 -1.12 -5.745
R poly -1.27 -7.545 1.27 -7.215
foreach x {-1.41 -0.95 -0.46 0.0 0.46 0.95 1.41} { ct ndc $x -6.315 -5.935 }
# vss down to the rail
foreach x {-0.95 0.0 0.95} {
    R li [expr {$x - 0.085}] -8.0 [expr {$x + 0.085}] -6.395
}
# the strobe bar's contacts
foreach x {-0.46 0.46} { pcon $x -7.38; mc $x -7.38 }
# the strobe line runs as far left as right under the latch
hw m1 -4.4 5.16 -7.38
v1 5.0 -7.38
vw m2 5.0 -7.38 5.92
mc 0.215 5.92
hw m1 0.215 5.16 5.92
v1 5.0 5.92
# grounded metal2 between the strobe's riser and the block, from the rail to the top edge
vw m2 4.55 -8.0 6.2
v1 4.55 -8.0

# output inverters MI1/MI2
# pfet (hvt, W = 0.84) and nfet (W = 0.42) on one gate: [vdd/vss | op | opb]
M pdiff -2.54 -4.6 -1.83 -3.76
M ndiff -2.54 -6.295 -1.83 -5.875
M poly -2.26 -6.425 -2.11 -3.63
M pfethvt -2.26 -4.6 -2.11 -3.76
M poly -2.545 -5.31 -2.11 -4.98
foreach x {-2.41 2.41} {
    R pc [expr {$x - 0.085}] -5.23 [expr {$x + 0.085}] -5.06
    R li [expr {$x - 0.085}] -5.32 [expr {$x + 0.085}] -4.97
    mc $x -5.145
}
foreach x {-2.41 -1.97 1.97 2.41} { ct pdc $x -4.52 -3.84; ct ndc $x -6.17 -6.0 }
# op and on to their inverters' gates
hw m1 -2.41 -0.46 -5.145
hw m1 0.46 2.41 -5.145
foreach x {-0.46 0.46} { mc $x -5.145 }
# opb and onb down to the logic
M li -2.055 -6.75 -1.885 -3.84
foreach x {-1.97 1.97} { mc $x -6.6; v1 $x -6.6 }
# vss to the rail, vdd to the side risers
M li -2.495 -8.0 -2.325 -6.0
foreach x {-2.41 2.41} { mc $x -4.2 }
hw m1 -3.4 -2.41 -4.2
hw m1 2.41 4.1 -4.2
v1 -3.4 -4.2
v1 4.1 -4.2
mc -3.025 -4.2
# vdd risers and the top rail
vw m2 -3.4 -15.95 6.2
vw m2 4.1 -4.2 4.6
hw m1 -3.56 4.26 4.6 0.3
v1 -3.4 4.6
v1 4.1 4.6
foreach x {-1.5 -0.7 0.7 1.5 2.2} { mc $x 4.6 }

# grounded rail
hw m1 -4.5 4.9 -8.0 0.3
foreach x {-4.0 -3.0 -2.41 -1.5 -0.95 0.0 0.95 1.5 2.41 3.0 4.0} { mc $x -8.0 }

# logic
# regions 0.6 wide so that a poly contact and its neighbours' columns fit side by side
# n row y -8.5 down, p row (hvt) y -13.3 down; tracks t1..t7 between them
set t(clkb) -10.2; set t(q) -10.66; set t(en) -11.12; set t(clk) -11.58
set t(qb) -12.04; set t(opb) -12.5; set t(onb) -12.96
# B: NAND3 qb = !(opb q en); A: NAND2 clkb = !(clk en) and NAND2 q = !(onb qb); C: out = !qb
# island x0, n width, p width, then per region: n net, p net; per gate: net
set isl {
    B -4.3 1.26 0.84 {{qb qb} opb {- vdd} q {- qb} en {vss vdd}}
    A -0.85 0.84 0.84 {{clkb vdd} clk {- clkb} en {vss vdd} qb {- q} onb {q vdd}}
    C 3.35 1.0 2.0 {{vss vdd} qb {out out}}
}
set ntop -8.5
set ptop -13.3
foreach {name x0 wn wp items} $isl {
    set x $x0
    set cols {}
    foreach it $items {
        if {[llength $it] == 2} {
            lappend cols [list r $x [expr {$x + 0.6}] {*}$it]
            set x [expr {$x + 0.6}]
        } else {
            lappend cols [list g $x [expr {$x + 0.15}] $it]
            set x [expr {$x + 0.15}]
        }
    }
    R ndiff $x0 [expr {$ntop - $wn}] $x $ntop
    R pdiff $x0 [expr {$ptop - $wp}] $x $ptop
    foreach c $cols {
        lassign $c kind a b n1 n2
        set xc [expr {($a + $b) / 2}]
        if {$kind eq "g"} {
            R poly $a [expr {$ntop + 0.13}] $b [expr {$ptop - $wp - 0.13}]
            R pfethvt $a [expr {$ptop - $wp}] $b $ptop
            pcon $xc $t($n1)
            mc $xc $t($n1)
            lappend tr($n1) $xc
            continue
        }
        # n side: supply up to the rail, drain down to its track
        if {$n1 ne "-"} {
            ct ndc $xc [expr {$ntop - $wn + 0.08}] [expr {$ntop - 0.08}]
            if {$n1 eq "vss"} {
                R li [expr {$xc - 0.085}] -8.0 [expr {$xc + 0.085}] $ntop
            } elseif {$n1 eq $n2} {
                R li [expr {$xc - 0.085}] $ptop [expr {$xc + 0.085}] [expr {$ntop - $wn}]
            } else {
                R li [expr {$xc - 0.085}] [expr {$t($n1) - 0.085}] [expr {$xc + 0.085}] [expr {$ntop - $wn}]
                mc $xc $t($n1)
                lappend tr($n1) $xc
            }
        }
        ct pdc $xc [expr {$ptop - $wp + 0.08}] [expr {$ptop - 0.08}]
        if {$n2 eq "vdd"} {
            R li [expr {$xc - 0.085}] -15.95 [expr {$xc + 0.085}] [expr {$ptop - $wp}]
        } elseif {$n1 eq $n2} {
            if {[info exists t($n2)]} { mc $xc $t($n2); lappend tr($n2) $xc }
        } else {
            R li [expr {$xc - 0.085}] $ptop [expr {$xc + 0.085}] [expr {$t($n2) + 0.085}]
            mc $xc $t($n2)
            lappend tr($n2) $xc
        }
    }
}
# the tracks
foreach n [array names tr] {
    set xs $tr($n)
    hw m1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $t($n)
}
# strobe up to the bar, opb and onb down from their inverters, clk, en and out down to
# the bottom edge
v1 -0.55 $t(clkb)
vw m2 -0.55 -7.38 $t(clkb)
v1 -0.55 -7.38
v1 -1.97 $t(opb)
vw m2 -1.97 $t(opb) -6.6
hw m1 -1.97 -3.625 $t(opb)
v1 1.97 $t(onb)
vw m2 1.97 $t(onb) -6.6
hw m1 1.97 2.075 $t(onb)
v1 -1.0 $t(en)
vw m2 -1.0 -16.3 $t(en)
v1 -0.175 $t(clk)
vw m2 -0.175 -16.3 $t(clk)
mc 4.4 $t(onb)
hw m1 4.4 4.55 $t(onb)
v1 4.55 $t(onb)
vw m2 4.55 -16.3 $t(onb)
# the logic's vdd rail, fed from the left riser
hw m1 -4.5 4.9 -15.95 0.3
v1 -3.4 -15.95
foreach x {-4.0 -3.25 -1.75 -0.55 0.95 2.45 3.65 4.4} { mc $x -15.95 }

# names and ports
foreach {net x y} {
    xp -0.785 1.5  xn 0.785 1.5  tail 0.0 -1.0  op -0.46 -4.1  on 0.46 -4.1
    opb -1.97 -4.2  onb 1.97 -4.2  ts 0.49 5.35  clkb 0.215 5.92
} { lab $net li $x $y }
set i 0
foreach {net x y} {
    vdd -3.4 6.13  vss 4.55 6.13  en -1.0 -16.23  clk -0.175 -16.23
    inp -3.0 6.13  inn -2.6 6.13  out 4.55 -16.23
} {
    set y [Y $y]
    box [q [expr {$x - 0.07}]]um [q [expr {$y - 0.07}]]um [q [expr {$x + 0.07}]]um [q [expr {$y + 0.07}]]um
    label $net c metal2
    port make [incr i]
}

finish_block $cell
quit -noprompt
