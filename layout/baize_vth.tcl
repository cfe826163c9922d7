source [file join [file dirname [info script]] rows.tcl]
set cell baize_vth

mim baize_vth_cdec 30 30
load $cell -force
box 0 0 0 0

# 36 units in one row, the 7 lower ones at slots 2 7 12 17 23 28 33, symmetric
# about the middle but for the one at 17, so that a gradient moves both parts alike
set lower {2 7 12 17 23 28 33}
proc ends {k} {
    set a [expr {$k == 1 ? "vdd" : ($k == 30 ? "vth" : "d[expr {$k - 1}]")}]
    set b [expr {$k == 29 ? "vth" : ($k == 36 ? "foot" : "d$k")}]
    # bottom, top: the chain folds through both channels
    return [expr {$k % 2 ? [list $a $b] : [list $b $a]}]
}
set row(1) {{tap p vss} {res RD1 19.02 vss vss}}
set upper 0
set low 29
for {set slot 0} {$slot < 36} {incr slot} {
    set k [expr {$slot in $lower ? [incr low] : [incr upper]}]
    lappend row(1) [list res R$k 19.02 {*}[ends $k]]
}
lappend row(1) {res RD2 19.02 vss vss} {tap p vss} {dev MEN nfet_01v8 4 0.5 2 {vss foot vss} en} {tap p vss}

set bottoms {vdd}
set tops {}
for {set k 1} {$k <= 35} {incr k} {
    if {$k == 29} continue
    if {$k % 2} { lappend tops d$k } else { lappend bottoms d$k }
}
set chan(0) [list {} {} [concat $bottoms foot vss]]
set chan(1) [list [concat $tops vth vss en] {} {}]

set spine_groups {
    {1} {0 1} {vdd en vss vth}
}
set ports {vdd vss en vth}

place_rows {1} {1}
route
paint_tracks

# decoupling cap right of the spines, top plate by a metal4 tab
set xc [expr {$group_end(1) + 4.0}]
set cd [place_cap baize_vth_cdec $xc [expr {$chan_y(0) + 0.5}] 0]
connector vss [lindex $cd 0] [expr {[lindex $cd 1] + 3.0}]
set y [expr {[lindex $cd 3] - 3.0}]
connector vth [top_tab $cd left $y] $y

finish $cell $ports
quit -noprompt
