source [file join [file dirname [info script]] strips.tcl]
set cell baize_pwr

mim baize_pwr_cdec 22 22
mim baize_pwr_cdel 10 10
load $cell -force
box 0 0 0 0

set gap 0.4
set x0 1.0

# channel 0: the nfets' sources and drains
set y [channel 0 0.0 {} {vss enb vdd_d okb a1 a2 iso_n}]

# nfets: en inverter and clamp on one vss, the detector's stack with the first inverter's nfet,
# the other two inverters
set edge [expr {$y + 0.2}]
set x [tapcol p $x0 $edge 1 down 0 vss]
set x [island n [expr {$x + 0.3}] $edge 0.5 down 0 1 {enb {en 0.15} vss {enb 0.15} vdd_d}]
set x [island n [expr {$x + $gap}] $edge 0.42 down 0 1 {okb {vdd_d 4} - {en 0.15} vss {okb 0.15} a1}]
set x [island n [expr {$x + $gap}] $edge 0.42 down 0 1 {a2 {a1 0.15} vss}]
set x [island n [expr {$x + $gap}] $edge 1 down 0 1 {vss {a2 0.15} iso_n}]
set x [tapcol p [expr {$x + 0.3}] $edge 1 down 0 vss]
set xn $x

# channel 1: the nfets' gates below, the pfets' above
set y [channel 1 [expr {$edge + 1 + 0.2}] {en enb vdd_d okb a1 a2} {en enb vdd_d okb a1 a2}]

# pfets, each width on an island of its own; the hvt header M3 last
set yp [expr {$y + 0.2}]
set edge [expr {$yp + 4}]
set x [tapcol n $x0 $edge 4 up 2 vdd]
set x [island p [expr {$x + 0.3}] $edge 1 up 2 1 {enb {en 0.15} vdd}]
set x [island p [expr {$x + $gap}] $edge 0.42 up 2 1 {okb {en 0.15} vdd {okb 4} a1}]
set x [island p [expr {$x + $gap}] $edge 2 up 2 1 {okb {vdd_d 0.15} vdd}]
set x [island p [expr {$x + $gap}] $edge 0.84 up 2 1 {a2 {a1 0.15} vdd}]
set x [island p [expr {$x + $gap}] $edge 3 up 2 1 {vdd {a2 0.35} iso_n}]
set x [island phvt [expr {$x + 1.0}] $edge 4 up 2 1 {vdd {enb 0.15} vdd_d}]
set x [tapcol n [expr {$x + 0.3}] $edge 4 up 2 vdd]
set xp $x
paint_box nwell [expr {$x0 - 0.18}] [expr {$yp - 0.18}] [expr {$xp + 0.18}] [expr {$edge + 0.18}]

# channel 2: the pfets' sources and drains
set ytop [channel 2 [expr {$edge + 0.38}] {vdd enb okb a1 a2 iso_n vdd_d} {}]

set xr [expr {max($xn, $xp) + 1.0}]
set xr [place_risers $xr {vss vdd vdd_d en enb okb a1 a2 iso_n}]

wire_all

# the decoupling MIM over the devices and risers, the delay MIM beside it; bottom plates on vss
# by a via on the vss riser, each top plate up by a metal4 tab over its riser's via stack
set c1 [place_cap baize_pwr_cdec 1.5 0.0 0]
set c3 [place_cap baize_pwr_cdel [expr {[lindex $c1 2] + 1.5}] 0.0 0]
lassign $risers(vss) xv
set x3 [expr {[lindex $c3 0] + 1.0}]
rise_to vss $xv -0.8
paint_box m2 [expr {$xv - 0.13}] -0.93 [expr {$x3 + 0.13}] -0.67
foreach x [list $xv $x3] {
    via2_pad $x -0.8
    paint_box m3 [expr {$x - 0.2}] -0.8 [expr {$x + 0.2}] 0.15
}
set ytab1 [expr {[lindex $c1 3] + 1.6}]
set ytab2 [expr {$ytab1 + 1.0}]
set xd [lindex $risers(vdd_d) 0]
plate_tab $c1 $xd $ytab1
rise_to vdd_d $xd $ytab1
via2_pad $xd $ytab1
plate_tab $c3 [expr {([lindex $c3 0] + [lindex $c3 2]) / 2}] $ytab2
set xa [lindex $risers(a1) 0]
paint_box m3 [expr {$xa - 0.3}] [expr {$ytab2 - 0.3}] [expr {([lindex $c3 0] + [lindex $c3 2]) / 2 + 0.3}] [expr {$ytab2 + 0.3}]
rise_to a1 $xa $ytab2
via2_pad $xa $ytab2
set ytop [expr {$ytab2 + 1.0}]
port_labels {vdd vss en vdd_d iso_n} $ytop
finish_block $cell
quit -noprompt
