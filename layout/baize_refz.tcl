source [file join [file dirname [info script]] rows.tcl]
set cell baize_refz

mim baize_refz_c 28.35 28.35
load $cell -force
box 0 0 0 0

# four sections in series between dummies, the chain folding through both channels
set row(1) {
    {tap p vss}
    {res RD1 34.46 vss vss}
    {res R1 34.46 r1 p}
    {res R2 34.46 r1 r2}
    {res R3 34.46 r3 r2}
    {res R4 34.46 r3 vss}
    {res RD2 34.46 vss vss}
    {tap p vss}
}
set chan(0) {{} {} {vss r1 r3}}
set chan(1) {{r2 vss p} {} {}}

set spine_groups {
    {1} {0 1} {vss p}
}
set ports {p vss}

place_rows {1} {}
route
paint_tracks

# plates two by two right of the spines, each an instance of one cell
proc place_plate {n x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell baize_refz_c
    return [cellbox baize_refz_c_$n]
}
set xc [expr {$group_end(1) + 4.0}]
set yc [expr {$chan_y(0) + 0.5}]
set cw 30.21
set chh 28.75
set space 3.0
set n 0
foreach j {0 1} {
    foreach i {0 1} {
        set plate($i,$j) [place_plate $n [expr {$xc + $i * ($cw + $space)}] [expr {$yc + $j * ($chh + $space)}]]
        incr n
    }
}

# bottom plates joined on metal3 across the gaps, the left column to the vss spine
foreach j {0 1} {
    lassign $plate(0,$j) x1 y1 x2 y2
    lassign $plate(1,$j) u1
    rect m3 [expr {$x2 - 0.5}] [expr {$y1 + 2.0}] [expr {$u1 + 0.5}] [expr {$y1 + 3.0}]
    connector vss $x1 [expr {$y1 + 3.0}]
}
foreach i {0 1} {
    lassign $plate($i,0) x1 y1 x2 y2
    lassign $plate($i,1) - v1
    rect m3 [expr {$x1 + 2.0}] [expr {$y2 - 0.5}] [expr {$x1 + 3.0}] [expr {$v1 + 0.5}]
}

# top plates joined on metal4 across the gaps and over the top, the left column to the p spine
foreach i {0 1} {
    lassign $plate($i,0) x1 y1 x2 y2
    lassign $plate($i,1) - v1 - v2
    set xm [expr {($x1 + $x2) / 2}]
    rect m4 [expr {$xm - 1.0}] [expr {$y2 - 1.0}] [expr {$xm + 1.0}] [expr {$v1 + 1.0}]
    rect m4 [expr {$xm - 1.0}] [expr {$v2 - 1.0}] [expr {$xm + 1.0}] [expr {$v2 + 2.0}]
}
lassign $plate(0,1) x1 - x2 v2
lassign $plate(1,1) - - w2
rect m4 [expr {($x1 + $x2) / 2 - 1.0}] [expr {$v2 + 1.0}] [expr {($w2 + [lindex $plate(1,1) 0]) / 2 + 1.0}] [expr {$v2 + 2.0}]
foreach j {0 1} {
    set y [expr {[lindex $plate(0,$j) 3] - 4.0}]
    connector p [top_tab $plate(0,$j) left $y] $y
}

finish $cell $ports
quit -noprompt
