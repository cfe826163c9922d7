source [file join [file dirname [info script]] rows.tcl]
source [file join [file dirname [info script]] paint.tcl]
set cell baize_mux

# slice pitch and the resistor unit: each 199 um resistor is six 33.165 um fingers in series
set pitch 16.2
set x0 1.2
set xd 15.755
set rl 33.165
set fp 0.83
set yres 8.0
set ysheet 9.2

# the caps, the resistor array and the grounded finger, each drawn once as a cell
mim baize_mux_c14 14 14
mim baize_mux_c10 10 10
fingers baize_mux_d $rl 1
fingers baize_mux_r $rl 18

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
# finger centres, the array's lower and upper ends
proc xf {i} { global fp; expr {0.6 + ($i - 1) * $fp} }
proc bot {} { global yres; return $yres }
proc top {} { global yres rl; expr {$yres + $rl - 0.155 + 4.32} }

# one electrode slice: gates at the bus, the gate drive above them, the rc's under the caps.
# gp is held at a rail only through RS, so every fF from a node that moves while gp is held
# lifts it past the rail (about 5 mV a fF from in, 10 mV from gn): gp has no route of its own,
# only drops from CS, and the lanes of in and gn pass CS behind its grounded edge.
proc slice {k} {
    global ox x0 pitch ysheet xd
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

    # hold [e MH vss], top-aligned so that its gate ends clear of gn's line below
    R ndiff 8.455 2.55 9.25 3.05
    ct ndc 8.6 2.61 2.99
    ct ndc 9.1 2.61 2.99
    R poly 8.775 2.42 8.925 3.54
    R li 9.015 0.3 9.185 2.61

    # inverter under in's lane: nfet [vss MIN inv], hvt pfet [vdd MIP inv]
    R ndiff 13.455 2.05 14.245 3.05
    R pdiff 13.455 3.65 14.245 5.65
    ct ndc 13.6 2.11 2.99
    ct ndc 14.1 2.11 2.99
    ct pdc 13.6 3.71 5.59
    ct pdc 14.1 3.71 5.59
    R poly 13.775 1.92 13.925 5.9
    R pfethvt 13.775 3.65 13.925 5.65
    pcon 13.85 6.05
    R li 13.515 0.3 13.685 2.11

    # one well for every pfet, its tap beside the inverter's source
    R nwell 6.35 3.4 14.45 5.95
    R nsd 12.75 3.85 13.1 5.45
    ct nsc 12.925 4.0 5.3
    R li 12.84 3.92 13.685 4.09

    # fel: n and p on metal1, down to its bus
    mc 6.8 2.5
    mc 6.8 4.6
    vw m1 6.8 2.5 4.6
    v1 6.8 2.5
    vw m2 6.8 1.14 2.5 0.2
    v2 6.8 1.14
    # e: n and p on metal1, the hold across the kel column, down to the port
    mc 7.3 2.8
    mc 7.3 4.6
    vw m1 7.3 2.8 4.6
    mc 8.6 2.8
    hw m1 7.3 8.6 2.8 0.23
    v1 7.3 2.8
    vw m2 7.3 -0.8 2.8 0.2
    # kel: n and p on local interconnect, down to its bus
    R li 7.815 2.49 7.985 3.71
    mc 7.9 2.3
    v1 7.9 2.3
    vw m2 7.9 -0.4 2.3 0.2
    v2 7.9 -0.4
    # vdd down to its rail
    mc 13.6 4.6
    v1 13.6 4.6
    vw m2 13.6 1.04 4.6 0.2
    v1 13.6 1.04

    # gn: RG's end and the lane from CG to the n gates' bar, along the bottom of the rows
    vw m1 [xf 7] 6.2 [expr {[bot] + 0.3}] 0.25
    v1 [xf 7] 6.2
    vw m2 [xf 7] 1.65 6.2 0.2
    v1 [xf 7] 1.65
    # gn on metal1 under a grounded patch where inv crosses it
    R m2 5.3 6.5 6.2 7.3
    R m2 6.0 6.5 6.2 8.95
    v2 6.1 8.8
    mc 7.35 1.65
    hw m1 [xf 7] 12.65 1.65
    v1 12.65 1.65
    vw m2 12.65 1.65 7.75 0.2
    v2 12.65 7.75
    v3 12.65 7.75
    # gp: drops from CS to the p gates and to RS's end
    mc 7.05 6.05
    vw m1 7.05 6.05 7.75 0.26
    v1 7.05 7.75
    v2 7.05 7.75
    v3 7.05 7.75
    R m4 6.75 7.45 7.35 [expr {$ysheet + 0.8}]
    vw m1 [xf 1] 7.75 [expr {[bot] + 0.3}] 0.25
    hw m1 [xf 1] 0.9 7.75 0.26
    v1 0.9 7.75
    v2 0.9 7.75
    v3 0.9 7.75
    R m4 0.6 7.45 1.2 [expr {$ysheet + 0.8}]
    # in: the inverter's gate to RA's end and the lane from CA
    mc 13.85 6.05
    vw m1 13.85 6.05 7.75 0.23
    hw m1 13.6 [xf 18] 7.75 0.26
    vw m1 [xf 18] 7.75 [expr {[bot] + 0.3}] 0.25
    v1 13.6 7.75
    v2 13.6 7.75
    v3 13.6 7.75
    # inv: the drains over to RS's end on metal3
    R li 14.015 2.99 14.185 3.71
    R li 14.015 4.915 14.635 5.085
    mc 14.55 5.0
    vw m1 14.55 5.0 6.9 0.26
    v1 14.55 6.9
    v2 14.55 6.9
    hw m3 [xf 6] 14.55 6.9 0.3
    v2 [xf 6] 6.9
    v1 [xf 6] 6.9
    vw m1 [xf 6] 6.9 [expr {[bot] + 0.3}] 0.25
    # s: the join of RG and RA to the port, on metal1 under a grounded patch where it crosses
    # inv, since the select's edge would lift inv past the rail
    set xs [expr {([xf 12] + [xf 13]) / 2}]
    vw m1 $xs 6.2 [expr {[bot] + 0.3}] 0.25
    v1 $xs 6.2
    vw m2 $xs -0.8 6.2 0.2
    R m2 9.3 6.5 10.9 7.95
    R m2 10.7 6.5 10.9 9.6
    v2 10.8 9.45

    # resistor array: RS fingers 1 to 6 (gp at the array's edge, inv beside RG's gn end), RG 7
    # to 12, RA 13 to 18, each a serpentine whose two ends are at the bottom
    place baize_mux_r r$k [expr {[xf 1] - 0.175}] [bot]
    foreach i {2 4 8 10 12 14 16} {
        hw m1 [expr {[xf $i] - 0.125}] [expr {[xf [expr {$i + 1}]] + 0.125}] [expr {[bot] + 0.25}] 0.3
    }
    foreach i {1 3 5 7 9 11 13 15 17} {
        hw m1 [expr {[xf $i] - 0.125}] [expr {[xf [expr {$i + 1}]] + 0.125}] [expr {[top] - 0.25}] 0.3
    }

    # caps over the array: CS (gp) at the bottom with its grounded edge towards the lanes, CG (gn,
    # mirrored) above it, CA (in) on top
    set cs [place baize_mux_c10 cs$k 0.2 $ysheet]
    set cg [place baize_mux_c10 cg$k 0.2 [expr {[lindex $cs 3] + 0.5}] 1]
    set ca [place baize_mux_c14 ca$k 0.2 [expr {[lindex $cg 3] + 0.5}]]
    set ym [expr {([lindex $cg 1] + [lindex $cg 3]) / 2}]
    # a grounded line between the plates of CS and CG
    set yg [expr {([lindex $cs 3] + [lindex $cg 1]) / 2}]
    R m4 1.0 [expr {$yg - 0.15}] 11.2 [expr {$yg + 0.15}]
    foreach x {3.0 6.0 9.0} {
        R via3 [expr {$x - 0.16}] [expr {$yg - 0.16}] [expr {$x + 0.16}] [expr {$yg + 0.16}]
        R m4 [expr {$x - 0.2}] [expr {$yg - 0.2}] [expr {$x + 0.2}] [expr {$yg + 0.2}]
    }
    # gn's lane from CG's tab, in's from CA
    R m4 11.5 [expr {$ym - 0.5}] 12.9 [expr {$ym + 0.5}]
    R m4 12.4 7.45 12.9 [expr {$ym + 0.5}]
    R m4 13.3 7.45 13.9 [expr {[lindex $ca 1] + 0.8}]
    # a grounded line between the lanes and the next slice, on the sheet
    R m4 15.24 [expr {$ysheet + 0.3}] 15.6 [expr {[lindex $ca 1] + 0.8}]
    foreach y [list [expr {$ysheet + 1.0}] [lindex $cg 1] [expr {[lindex $ca 1] - 0.3}]] {
        R via3 15.26 [expr {$y - 0.16}] 15.58 [expr {$y + 0.16}]
    }

    # a grounded finger between this slice's array and the next one's; bottom plates, the
    # finger and the bus shield to vss at the slice's right edge
    dummy [expr {$ox + $xd}]
    v2 $xd [expr {$ysheet + 0.3}]
    vw m2 $xd 0.38 [expr {$ysheet + 0.3}] 0.26
    v1 $xd 0.38
    v2 $xd 0.4
}

# a resistor finger with both ends on vss (dropped by LVS as a shorted dummy)
proc dummy {x} {
    global ox
    set o $ox
    set ox 0.0
    place baize_mux_d d[incr ::nd] [expr {$x - 0.175}] [bot]
    vw m1 $x [bot] [expr {[bot] + 1.0}] 0.25
    v1 $x [expr {[bot] + 0.5}]
    v1 $x [expr {[top] - 1.0}]
    v2 $x [expr {[top] - 1.0}]
    set ox $o
}
set nd 0

for {set k 0} {$k < 8} {incr k} { slice $k }
# the first slice's grounded finger on its left, tied down the row's left edge
set ox 0.0
dummy [expr {$x0 + $xd - $pitch}]
vw m2 [expr {$x0 + $xd - $pitch}] 0.38 [expr {$yres + 0.5}] 0.26
v1 [expr {$x0 + $xd - $pitch}] 0.38
set width [expr {2 * $x0 + 8 * $pitch}]

# rails and buses along the row: kel at the lower edge, a grounded line over the vss rail, fel
# over the vdd rail
R psd 0.1 0.18 [expr {$width - 0.1}] 0.58
R psc 0.22 0.295 [expr {$width - 0.22}] 0.465
R li 0.14 0.295 [expr {$width - 0.14}] 0.465
for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 1.0}]} { mc $x 0.38 }
hw m1 0.0 $width 0.38 0.36
hw m1 0.0 $width 1.04 0.36
hw m3 0.0 $width -0.4 0.44
hw m3 0.0 $width 0.4 0.44
hw m3 0.0 $width 1.14 0.44
# the bottom plates' sheet over every slice, down over the resistors' lower ends
set ca0 [cellbox ca0]
R m3 0.0 8.45 $width [lindex $ca0 3]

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
    set xs [expr {$x0 + $k * $pitch + ([xf 12] + [xf 13]) / 2}]
    pin s$k metal2 [expr {$xs - 0.1}] -0.8 [expr {$xs + 0.1}] -0.6
}
pin fel metal3 0.0 0.95 0.3 1.33
pin kel metal3 0.0 -0.6 0.3 -0.2
for {set k 0} {$k < 8} {incr k} {
    set xe [expr {$x0 + $k * $pitch + 7.3}]
    pin e$k metal2 [expr {$xe - 0.1}] -0.8 [expr {$xe + 0.1}] -0.6
}

finish_block $cell
quit -noprompt
