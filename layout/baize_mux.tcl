source [file join [file dirname [info script]] rows.tcl]
set cell baize_mux

# slice pitch and the resistor unit: each 199 um resistor is six 33.165 um fingers in series
set pitch 16.2
set x0 0.3
set rl 33.165
set fp 0.83
set ybus 0.0
set yres 8.0
set ysheet 9.2

# the slice's two cells, drawn once and placed in every slice
mim baize_mux_c14 14 14
mim baize_mux_c10 10 10
load baize_mux_r -force
box 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list l $rl nx 18 guard 0]]
save baize_mux_r

load $cell -force
box 0 0 0 0

# shapes in the slice's own coordinates, ox being the slice's left edge
set ox 0.0
proc R {layer x1 y1 x2 y2} {
    global ox
    box [g [expr {$ox + min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {$ox + max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}
proc ct {type x y1 y2} {
    R $type [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    R li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
}
proc pcon {x y} {
    R poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    R pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
}
proc mc {x y} {
    R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R m1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
}
proc v1 {x y} {
    R m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    R m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc v2 {x y} {
    R m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    R m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
}
proc v3 {x y} {
    R m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    R via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    R m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
proc hw {layer x1 x2 y {w 0.26}} { R $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vw {layer x y1 y2 {w 0.26}} { R $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc place {name inst x y {flip 0}} {
    global ox
    box [g [expr {$ox + $x}]]um [g $y]um [g [expr {$ox + $x}]]um [g $y]um
    getcell $name
    identify $inst
    if {$flip} { sideways }
    select cell $inst
    move to [g [expr {$ox + $x}]]um [g $y]um
    select clear
    return [cellbox $inst]
}
# finger centres of the resistor array and the two ends of finger i
proc xf {i} { global fp; expr {0.6 + ($i - 1) * $fp} }
proc bot {} { global yres; return $yres }
proc top {} { global yres rl; expr {$yres + $rl - 0.155 + 4.32} }

# one electrode slice: gates at the bus, the gate drive above them, the rc's under the caps
proc slice {k} {
    global ox x0 pitch ysheet
    set ox [expr {$x0 + $k * $pitch}]

    # transmission gates, n row [fel MFN e MKN kel] and p row [fel MFP e MKP kel]
    R ndiff 6.655 2.05 7.45 3.05
    R ndiff 7.3 2.05 8.05 2.55
    R pdiff 6.655 3.65 7.45 5.65
    R pdiff 7.3 3.65 8.05 4.65
    foreach x {6.8 7.3} { ct ndc $x 2.11 2.99; ct pdc $x 3.71 5.59 }
    ct ndc 7.9 2.11 2.49
    ct pdc 7.9 3.71 4.59
    # gn: both n gates on a bar below the row
    R poly 6.975 1.5 7.125 3.18
    R poly 7.575 1.5 7.725 2.68
    R poly 6.975 1.47 7.725 1.83
    pcon 7.35 1.65
    # gp: both p gates and the hold's on a bar between the rows
    R poly 6.975 3.39 7.125 5.9
    R poly 7.575 3.39 7.725 4.78
    R poly 6.975 3.39 8.925 3.54
    pcon 7.05 6.05

    # hold and the inverter's nfet [e MH vss MIN inv], its hvt pfet [vdd MIP inv]
    R ndiff 8.455 2.05 9.25 2.55
    R ndiff 9.005 2.05 9.795 3.05
    R pdiff 9.005 3.65 9.795 5.65
    ct ndc 8.6 2.11 2.49
    ct ndc 9.15 2.11 2.99
    ct ndc 9.65 2.11 2.99
    ct pdc 9.15 3.71 5.59
    ct pdc 9.65 3.71 5.59
    R poly 8.775 1.92 8.925 3.54
    R poly 9.325 1.92 9.475 5.9
    R pfethvt 9.325 3.65 9.475 5.65
    pcon 9.4 6.05
    # the well and its tap beside the inverter's source
    R nwell 6.35 3.4 10.0 5.95
    R nsd 8.35 3.85 8.7 5.45
    ct nsc 8.525 4.0 5.3
    R li 8.44 3.92 9.235 4.09

    # fel: n and p on metal1, down to its bus
    mc 6.8 2.5
    mc 6.8 4.6
    vw m1 6.8 2.5 4.6
    v1 6.8 2.5
    vw m2 6.8 0.4 2.5 0.2
    v2 6.8 0.4
    # e: n and p on metal1, the hold across the kel column, down to the port
    mc 7.3 2.8
    mc 7.3 4.6
    vw m1 7.3 2.8 4.6
    mc 8.6 2.3
    vw m1 8.6 2.3 2.8
    hw m1 7.3 8.6 2.8 0.23
    v1 7.3 2.8
    vw m2 7.3 0.0 2.8 0.2
    # kel: n and p on local interconnect, down to its bus
    R li 7.815 2.49 7.985 3.71
    mc 7.9 2.3
    v1 7.9 2.3
    vw m2 7.9 1.14 2.3 0.2
    v2 7.9 1.14
    # vss down to the tap, vdd down to its rail
    R li 9.065 0.3 9.235 2.11
    mc 9.15 4.6
    v1 9.15 4.6
    vw m2 9.15 1.04 4.6 0.2
    v1 9.15 1.04
    # inv: n and p drains, over to its resistor
    R li 9.565 2.99 9.735 3.71
    R li 9.565 4.915 10.335 5.085
    mc 10.25 5.0
    vw m1 10.25 5.0 7.75 0.23
    hw m1 10.25 [xf 13] 7.75 0.23
    vw m1 [xf 13] 7.75 [expr {[bot] + 0.3}] 0.25

    # gn: the n gates' bar to a drop from CG
    mc 7.35 1.65
    hw m1 6.3 7.35 1.65
    v1 6.3 1.65
    vw m2 6.3 1.65 7.7 0.2
    v2 6.3 7.7
    v3 6.3 7.7
    R m4 6.0 7.4 6.6 9.8
    # gn: RG's end to a second drop from CG
    vw m1 [xf 1] 7.7 [expr {[bot] + 0.3}] 0.25
    hw m1 [xf 1] 0.9 7.7 0.26
    v1 0.9 7.7
    v2 0.9 7.7
    v3 0.9 7.7
    R m4 0.6 7.4 1.2 9.8
    # gp: the p gates to RS's end and the lane from CS
    mc 7.05 6.05
    v1 7.05 6.3
    vw m1 7.05 6.05 6.3 0.26
    vw m2 7.05 6.3 6.9 0.2
    hw m2 7.05 [xf 18] 6.9 0.2
    v2 12.65 6.9
    v3 12.65 6.9
    vw m1 [xf 18] 6.9 [expr {[bot] + 0.3}] 0.25
    v1 [xf 18] 6.9
    # in: the inverter's gate to RA's end and the lane from CA
    mc 9.4 6.05
    vw m1 9.4 6.05 7.75 0.23
    hw m1 9.4 [xf 12] 7.75 0.23
    vw m1 [xf 12] 7.75 [expr {[bot] + 0.3}] 0.25
    v1 9.55 7.75
    v2 9.55 7.75
    hw m3 9.55 13.9 7.75 0.5
    v3 13.6 7.75
    # s: the join of RG and RA to the port
    set xs [expr {([xf 6] + [xf 7]) / 2}]
    vw m1 $xs 7.6 [expr {[bot] + 0.3}] 0.25
    v1 $xs 7.6
    vw m2 $xs 0.0 7.6 0.2

    # resistor array: RG fingers 1 to 6, RA 7 to 12, RS 13 to 18, each a serpentine whose two
    # ends are at the bottom
    place baize_mux_r r$k [expr {[xf 1] - 0.175}] [bot]
    foreach i {2 4 8 10 14 16} {
        hw m1 [expr {[xf $i] - 0.125}] [expr {[xf [expr {$i + 1}]] + 0.125}] [expr {[bot] + 0.25}] 0.3
    }
    hw m1 [expr {[xf 6] - 0.125}] [expr {[xf 7] + 0.125}] [expr {[bot] + 0.25}] 0.3
    foreach i {1 3 5 7 9 11 13 15 17} {
        hw m1 [expr {[xf $i] - 0.125}] [expr {[xf [expr {$i + 1}]] + 0.125}] [expr {[top] - 0.25}] 0.3
    }

    # caps over the array: CG (gn) and CS (gp, mirrored) at the bottom and middle, CA (in) on top
    set cg [place baize_mux_c10 cg$k 0.2 $ysheet]
    set cs [place baize_mux_c10 cs$k 0.2 [expr {[lindex $cg 3] + 0.5}] 1]
    set ca [place baize_mux_c14 ca$k 0.2 [expr {[lindex $cs 3] + 0.5}]]
    # gp lane beside CG, in lane beside CG and CS
    set ym [expr {([lindex $cs 1] + [lindex $cs 3]) / 2}]
    R m4 11.5 [expr {$ym - 0.5}] 12.9 [expr {$ym + 0.5}]
    R m4 12.4 6.6 12.9 [expr {$ym + 0.5}]
    R m4 13.3 7.45 13.9 [expr {[lindex $ca 1] + 0.8}]

    # bottom plates to vss: the sheet down to the rail at the slice's right edge
    v2 15.6 [expr {$ysheet + 0.3}]
    vw m2 15.6 0.38 [expr {$ysheet + 0.3}] 0.26
    v1 15.6 0.38
}

for {set k 0} {$k < 8} {incr k} { slice $k }
set ox 0.0
set width [expr {2 * $x0 + 8 * $pitch}]

# rails and buses along the row
R psd 0.1 0.18 [expr {$width - 0.1}] 0.58
R psc 0.22 0.295 [expr {$width - 0.22}] 0.465
R li 0.14 0.295 [expr {$width - 0.14}] 0.465
for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 1.0}]} { mc $x 0.38 }
hw m1 0.0 $width 0.38 0.36
hw m1 0.0 $width 1.04 0.36
hw m3 0.0 $width 0.4 0.44
hw m3 0.0 $width 1.14 0.44
# the bottom plates' sheet over every slice
set ca0 [cellbox ca0]
R m3 0.0 $ysheet $width [lindex $ca0 3]

# ports in the schematic's order
set i 0
proc pin {net layer x1 y1 x2 y2} {
    global i
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $net c $layer
    port make [incr i]
}
pin vdd metal1 0.0 0.86 0.3 1.22
pin vss metal1 0.0 0.2 0.3 0.56
for {set k 0} {$k < 8} {incr k} {
    set xs [expr {$x0 + $k * $pitch + ([xf 6] + [xf 7]) / 2}]
    pin s$k metal2 [expr {$xs - 0.1}] 0.0 [expr {$xs + 0.1}] 0.2
}
pin fel metal3 0.0 0.2 0.3 0.6
pin kel metal3 0.0 0.95 0.3 1.33
for {set k 0} {$k < 8} {incr k} {
    set xe [expr {$x0 + $k * $pitch + 7.3}]
    pin e$k metal2 [expr {$xe - 0.1}] 0.0 [expr {$xe + 0.1}] 0.2
}

select top cell
puts "$cell: [lmap v [box values] { expr {$v / 200.0} }] um"
drc on
drc check
drc catchup
set n [drc listall count total]
puts "$cell DRC: $n"
if {$n > 0} { puts [drc listall why] }
writeall force
gds write $cell
lef write $cell -hide
quit -noprompt
