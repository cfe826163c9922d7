source [file join [file dirname [info script]] strips.tcl]
set cell baize_bias
load $cell -force
box 0 0 0 0

set gap 0.4
set x0 1.0

# channel 0: sources and drains of the nfet row and the resistors' feet, the resistors' nets lowest
set y [channel 0 0.0 {} {vss rs rb2 s pg n1 enb}]

# nfet row: the mirror MN1 : MN2 (1 : 8) about MN1 with a dummy at each end, the detector
# MSD beside the left dummy, a tap between islands, then the enable and start-up nfets
set edge [expr {$y + 0.2}]
set x [tapcol p $x0 $edge 16 down 0 vss]
foreach items {
    {vss {vss 4} vss {n1 4} s}
    {pg {n1 4} rs {n1 4} pg {n1 4} rs {n1 4} pg}
    {n1 {n1 4} vss}
    {pg {n1 4} rs {n1 4} pg {n1 4} rs {n1 4} pg}
    {vss {vss 4} vss}
} {
    set x [island n [expr {$x + 0.3}] $edge 16 down 0 1 $items]
    set x [tapcol p [expr {$x + 0.3}] $edge 16 down 0 vss]
}
set x [island n [expr {$x + 0.6}] $edge 0.42 down 0 1 {n1 {enb 0.15} vss {en 0.15} enb}]
set x [island n [expr {$x + $gap}] $edge 0.42 down 0 1 {s {enb 0.15} vss}]
set x [island n [expr {$x + $gap}] $edge 1 down 0 1 {vss {s 1} pg}]
set xn $x
set top_n [expr {$edge + 16}]

# channel 1: the nfets' gates below, the pfet row's gates above
set y [channel 1 [expr {$top_n + 0.2}] {n1 vss enb en s} {pg vdd}]

# pfet mirror: MPC1 MPC2 MP1 | MP2 MPO1 MPO2 on shared vdd sources, a dummy at each end, a
# tap every two devices
set yp [expr {$y + 0.2}]
set edge [expr {$yp + 4}]
set x [tapcol n $x0 $edge 4 up 2 vdd]
foreach items {
    {vdd {vdd 8} vdd {pg 8} ib_chg}
    {ib_chg {pg 8} vdd {pg 8} n1}
    {pg {pg 8} vdd {pg 8} ib_ota}
    {ib_ota {pg 8} vdd {vdd 8} vdd}
} {
    set x [island p [expr {$x + 0.3}] $edge 4 up 2 1 $items]
    set x [tapcol n [expr {$x + 0.3}] $edge 4 up 2 vdd]
}
set xp $x

# channel 2: the pfets' drains below, the start-up and enable gates above
set y [channel 2 [expr {$edge + 0.2}] {vdd ib_chg n1 pg ib_ota} {enb en}]

# start-up pull-up as three stacks of two, then the hvt enable pfets
set edge [expr {$y + 0.2 + 0.84}]
set x [tapcol n $x0 $edge 0.84 up 3 vdd]
foreach items {
    {vdd {enb 10} - {enb 10} su2}
    {su2 {enb 10} - {enb 10} su4}
    {su4 {enb 10} - {enb 10} s}
} {
    set x [island p [expr {$x + 0.3}] $edge 0.42 up 3 2 $items]
    set x [tapcol n [expr {$x + 0.3}] $edge 0.84 up 3 vdd]
}
set x [island phvt [expr {$x + 0.7}] $edge 0.84 up 3 2 {enb {en 0.15} vdd}]
set x [island phvt [expr {$x + $gap}] $edge 0.42 up 3 2 {vdd {en 1} pg}]
set x [tapcol n [expr {$x + 0.3}] $edge 0.84 up 3 vdd]
set xd $x
set nwell_top [expr {$edge + 0.18}]
paint_box nwell [expr {$x0 - 0.18}] [expr {$yp - 0.18}] [expr {max($xp, $xd) + 0.18}] $nwell_top

# risers beside the rows, then Rb's four sections between two dummies, standing from channel 0
set xr [expr {max($xn, $xp, $xd) + 1.0}]
set xr [place_risers $xr {vss vdd n1 pg s enb en ib_chg ib_ota}]
set x [expr {$xr + 0.6}]
set yres [expr {[chan_track 0 rb2 down] + 0.45}]
set res_top 0
foreach {name bottom top} {RBD1 vss vss RB1 rs rb1 RB2 rb2 rb1 RB3 rb2 rb3 RB4 vss rb3 RBD2 vss vss} {
    set cb [resistor $name 32.15 $x $yres 0 $bottom 3 $top]
    set x [expr {[lindex $cb 2] + 0.7}]
    set res_top [expr {max($res_top, [lindex $cb 3])}]
}

# channel 3: the top row's drains, then the resistors' heads, above the highest head
set below {vdd su2 su4 s enb pg vss rb1 rb3}
set y3 [expr {max($nwell_top + 0.2, $res_top + 0.3 - 0.5 * 7)}]
set ytop [channel 3 $y3 $below {}]

wire_all
port_labels {vdd vss en ib_chg ib_ota} $ytop
finish_block $cell
quit -noprompt
