source [file join [file dirname [info script]] rows.tcl]
source [file join [file dirname [info script]] paint.tcl]
set cell baize_clamp

# RD as twelve 16.585 um fingers in series, CD over them
set rl 16.585
set fp 0.83
set yres 4.6
set width 10.1

mim baize_clamp_c 7 7
fingers baize_clamp_r $rl 12

load $cell -force
box 0 0 0 0

proc R {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}
# a rectangle and its mirror about the clamps' shared drain at x = xc, the block's centre
set xc [expr {$width / 2}]
proc M {layer x1 y1 x2 y2} {
    global xc
    R $layer [expr {$xc - $x1}] $y1 [expr {$xc - $x2}] $y2
    R $layer [expr {$xc + $x1}] $y1 [expr {$xc + $x2}] $y2
}
proc xf {i} { global fp; expr {0.5 + ($i - 1) * $fp} }

# substrate tap and vss rail
R psd 0.1 0.2 [expr {$width - 0.1}] 0.6
R psc 0.22 0.315 [expr {$width - 0.22}] 0.485
R li 0.14 0.315 [expr {$width - 0.14}] 0.485
for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 1.0}]} { mc $x 0.4 }
hw m1 0.0 $width 0.4 0.36

# MCE [fel | vss] and its mirror MCR [vss | fref]: W = 2, L = 0.5, the drain shared, both gates
# tied to it above the row, a well tap at each end, fel and fref out to their own edges alike
R nwell [expr {$xc - 1.9}] 1.1 [expr {$xc + 1.9}] 3.7
M pdiff 0.0 1.4 0.995 3.4
M poly 0.175 1.27 0.675 3.915
foreach x {-0.85 0.0 0.85} { ct pdc [expr {$xc + $x}] 1.46 3.34 }
M poly 0.29 3.585 0.56 3.915
foreach x {-0.425 0.425} {
    R pc [expr {$xc + $x - 0.085}] 3.665 [expr {$xc + $x + 0.085}] 3.835
}
R li [expr {$xc - 0.51}] 3.575 [expr {$xc + 0.51}] 3.925
R li [expr {$xc - 0.085}] 0.4 [expr {$xc + 0.085}] 3.575
M nsd 1.3 1.6 1.65 3.2
foreach x {-1.475 1.475} { ct nsc [expr {$xc + $x}] 1.75 3.05; mc [expr {$xc + $x}] 3.0 }
hw m1 0.0 $width 3.0 0.3
foreach x {-0.85 0.85} { mc [expr {$xc + $x}] 1.8; v1 [expr {$xc + $x}] 1.8 }
hw m2 0.0 [expr {$xc - 0.85}] 1.8 0.26
hw m2 [expr {$xc + 0.85}] $width 1.8 0.26

# RD: a serpentine of twelve fingers, both ends at the bottom
set top [expr {$yres + $rl - 0.155 + 4.32}]
box [g [expr {[xf 1] - 0.175}]]um [g $yres]um [g [expr {[xf 1] - 0.175}]]um [g $yres]um
getcell baize_clamp_r
identify rd
select cell rd
move to [g [expr {[xf 1] - 0.175}]]um [g $yres]um
select clear
foreach i {2 4 6 8 10} {
    hw m1 [expr {[xf $i] - 0.125}] [expr {[xf [expr {$i + 1}]] + 0.125}] [expr {$yres + 0.25}] 0.3
}
foreach i {1 3 5 7 9 11} {
    hw m1 [expr {[xf $i] - 0.125}] [expr {[xf [expr {$i + 1}]] + 0.125}] [expr {$top - 0.25}] 0.3
}
# dis in from the left edge, disg out at the right edge
vw m1 [xf 1] 4.25 [expr {$yres + 0.3}] 0.25
v1 [xf 1] 4.25
hw m2 0.0 [xf 1] 4.25 0.26
vw m1 [xf 12] 4.25 [expr {$yres + 0.3}] 0.25
v1 [xf 12] 4.25
hw m2 6.8 $width 4.25 0.26

# CD over the resistor's upper end, its top plate down to disg, its bottom plate to vss at the
# left edge
set ycap [expr {$top - 7.45}]
box 0.3um [g $ycap]um 0.3um [g $ycap]um
getcell baize_clamp_c
identify cd
select cell cd
move to 0.3um [g $ycap]um
select clear
set yp [expr {$ycap - 1.8}]
R m4 6.5 [expr {$yp - 0.3}] 7.1 [expr {$ycap + 0.7}]
v3 6.8 $yp
v2 6.8 $yp
vw m2 6.8 4.25 $yp 0.26
R m3 0.0 0.2 0.5 [expr {$ycap + 1.0}]
v2 0.25 0.4
v1 0.25 0.4

# ports in the schematic's order
set i 0
proc pin {net layer x1 y1 x2 y2} {
    global i
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $net c $layer
    port make [incr i]
}
pin vdd metal1 [expr {$width - 0.3}] 2.85 $width 3.15
pin vss metal1 [expr {$width - 0.3}] 0.22 $width 0.58
pin dis metal2 0.0 4.12 0.3 4.38
pin disg metal2 [expr {$width - 0.3}] 4.12 $width 4.38
pin fel metal2 0.0 1.67 0.3 1.93
pin fref metal2 [expr {$width - 0.3}] 1.67 $width 1.93

finish_block $cell
quit -noprompt
