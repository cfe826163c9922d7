# contacts, vias and wires of the compact scripts, painted through the script's own R (a
# rectangle in the script's frame), so each script defines R before it paints

# diffusion contact column at x from y1 to y2, with its local interconnect
proc ct {type x y1 y2} {
    R $type [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    R li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
}
# poly contact at x y with its poly pad and local interconnect
proc pcon {x y} {
    R poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    R pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
}
# local interconnect to metal1
proc mc {x y} {
    R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R m1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
}
# metal1 to metal2, metal2 to metal3, metal3 to metal4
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
# horizontal and vertical wires of a given width
proc hw {layer x1 x2 y {w 0.26}} { R $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vw {layer x y1 y2 {w 0.26}} { R $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

# size, Magic's DRC count, the GDS and the LEF of the top cell
proc finish_block {cell {extra ""}} {
    select top cell
    puts "$cell: [lmap v [box values] { expr {$v / 200.0} }] um$extra"
    drc on
    drc check
    drc catchup
    set n [drc listall count total]
    puts "$cell DRC: $n"
    if {$n > 0} { puts [drc listall why] }
    writeall force
    gds write $cell
    lef write $cell -hide
}
