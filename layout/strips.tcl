source [file join [file dirname [info script]] rows.tcl]
source [file join [file dirname [info script]] paint.tcl]

# sources and drains leave a strip on local interconnect on one side and its gates on poly on
# the other, so in a channel the tracks of the strip below must lie under those of the strip
# above: no column then crosses another's pad

proc sn {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc paint_box {layer x1 y1 x2 y2} {
    box [sn [expr {min($x1, $x2)}]]um [sn [expr {min($y1, $y2)}]]um \
        [sn [expr {max($x1, $x2)}]]um [sn [expr {max($y1, $y2)}]]um
    paint $layer
}

set track_pitch 0.5
set riser_pitch 0.6
set columns {}

# a terminal: column x, leaving the strip at y0 towards channel c (up or down), on li or poly
proc column {x y0 net c dir kind {width 0.17}} {
    global columns
    lappend columns [list $x $y0 $net $c $dir $kind $width]
}

# regions: 0.40 at the ends with the contact 0.17 from the gate, 0.34 between gates, 0.30
# for a series node without a contact (-)
proc region_width {i n net} {
    if {$net eq "-"} { return 0.30 }
    return [expr {($i == 0 || $i == $n - 1) ? 0.40 : 0.34}]
}

# island of one device type: items alternate region nets and gates {net L}; sd says where
# sources and drains go (up or down), edge is the diffusion's edge on that side
proc island {type x edge w sd chan_sd chan_gate items} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    if {$sd eq "down"} {
        set yb $edge; set yt [expr {$edge + $w}]; set gdir up; set ysd $yb
    } else {
        set yt $edge; set yb [expr {$edge - $w}]; set gdir down; set ysd $yt
    }
    set n [llength $items]
    set x0 $x
    set len 0
    for {set i 0} {$i < $n} {incr i} {
        if {$i % 2} { set len [expr {$len + [lindex $items $i 1]}] } else { set len [expr {$len + [region_width $i $n [lindex $items $i]]}] }
    }
    paint_box $diff $x0 $yb [expr {$x0 + $len}] $yt
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {$i % 2 == 0} {
            set rw [region_width $i $n $it]
            if {$it eq "-"} { set x [expr {$x + $rw}]; continue }
            set xc [expr {$i == 0 ? $x + $rw - 0.17 : ($i == $n - 1 ? $x + 0.17 : $x + $rw / 2)}]
            paint_box $cont [expr {$xc - 0.085}] [expr {$yb + 0.08}] [expr {$xc + 0.085}] [expr {$yt - 0.08}]
            paint_box li [expr {$xc - 0.085}] $yb [expr {$xc + 0.085}] $yt
            column $xc $ysd $it $chan_sd $sd li
            set x [expr {$x + $rw}]
        } else {
            lassign $it net l
            paint_box poly $x [expr {$yb - 0.13}] [expr {$x + $l}] [expr {$yt + 0.13}]
            if {$type eq "phvt"} { paint_box pfethvt $x $yb [expr {$x + $l}] $yt }
            column [expr {$x + $l / 2.0}] [expr {$gdir eq "up" ? $yt + 0.13 : $yb - 0.13}] $net $chan_gate $gdir poly $l
            set x [expr {$x + $l}]
        }
    }
    return $x
}

# substrate or well tap column, 0.44 wide, on the sd side's channel
proc tapcol {kind x edge w sd chan net} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cc [expr {$kind eq "p" ? "psc" : "nsc"}]
    if {$sd eq "down"} { set yb $edge; set yt [expr {$edge + $w}] } else { set yt $edge; set yb [expr {$edge - $w}] }
    set xc [expr {$x + 0.22}]
    paint_box $d $x $yb [expr {$x + 0.44}] $yt
    paint_box $cc [expr {$xc - 0.085}] [expr {$yb + 0.08}] [expr {$xc + 0.085}] [expr {$yt - 0.08}]
    paint_box li [expr {$xc - 0.085}] $yb [expr {$xc + 0.085}] $yt
    column $xc [expr {$sd eq "down" ? $yb : $yt}] $net $chan $sd li
    return [expr {$x + 0.44}]
}

# channel c from y: tracks bottom up, first those reached from below, then from above
proc channel {c y below above} {
    global chan_y chan_nets track_pitch
    set chan_y($c) $y
    set chan_nets($c) [list $below $above]
    return [expr {$y + $track_pitch * ([llength $below] + [llength $above] + 1)}]
}
proc chan_track {c net dir} {
    global chan_y chan_nets track_pitch
    lassign $chan_nets($c) below above
    if {$dir eq "up"} {
        set i [lsearch -exact $below $net]
    } else {
        set i [lsearch -exact $above $net]
        if {$i >= 0} { incr i [llength $below] }
    }
    if {$i < 0} { error "net $net has no track in channel $c from [expr {$dir eq "up" ? "below" : "above"}]" }
    return [expr {$chan_y($c) + $track_pitch * ($i + 1)}]
}

proc mcon_pad {x y} {
    paint_box mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_box m1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
}
proc via1_pad {x y} {
    paint_box m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# columns to their tracks, tracks along their columns and to the net's risers
proc wire_all {} {
    global columns track risers reach
    foreach col $columns {
        lassign $col x y0 net c dir kind width
        set ty [chan_track $c $net $dir]
        if {$kind eq "li"} {
            paint_box li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $ty
        } else {
            set hw [expr {max($width, 0.15) / 2.0}]
            paint_box poly [expr {$x - $hw}] $y0 [expr {$x + $hw}] $ty
            paint_box poly [expr {$x - 0.135}] [expr {$ty - 0.165}] [expr {$x + 0.135}] [expr {$ty + 0.165}]
            paint_box pc [expr {$x - 0.085}] [expr {$ty - 0.085}] [expr {$x + 0.085}] [expr {$ty + 0.085}]
            paint_box li [expr {$x - 0.085}] [expr {$ty - 0.175}] [expr {$x + 0.085}] [expr {$ty + 0.175}]
        }
        mcon_pad $x $ty
        set key "$net,$ty"
        if {![info exists track($key)]} { set track($key) [list $x $x] }
        lassign $track($key) a b
        set track($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
    set count {}
    foreach key [array names track] {
        lassign [split $key ,] net ty
        dict incr count $net
    }
    foreach key [lsort [array names track]] {
        lassign [split $key ,] net ty
        lassign $track($key) a b
        if {[info exists risers($net)]} {
            foreach xr $risers($net) {
                set a [expr {min($a, $xr)}]; set b [expr {max($b, $xr)}]
                via1_pad $xr $ty
                lappend reach($net,$xr) $ty
            }
        } elseif {[dict get $count $net] > 1} {
            error "net $net has tracks in more than one channel and no riser"
        }
        paint_box m1 [expr {$a - 0.145}] [expr {$ty - 0.13}] [expr {$b + 0.145}] [expr {$ty + 0.13}]
    }
    foreach key [array names reach] {
        lassign [split $key ,] net xr
        set ys $reach($key)
        paint_box m2 [expr {$xr - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] \
            [expr {$xr + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
    }
}

# risers of the listed nets side by side from x; a net with a port runs up to ytop
proc place_risers {x nets} {
    global risers riser_pitch
    foreach net $nets {
        lappend risers($net) $x
        set x [expr {$x + $riser_pitch}]
    }
    return $x
}
proc via2_pad {x y} {
    paint_box m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# a riser carried up to y
proc rise_to {net x y} {
    global reach
    lappend reach($net,$x) $y
    set ys $reach($net,$x)
    paint_box m2 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
}
# a MIM's top plate out over its top edge on metal4 at x, down to metal3 and the riser below.
# The kit's drawing leaves the top plate 0.4 inside the cell's top and left edges and 1.86
# inside its right edge, where the bottom plate comes up to metal4.
proc plate_tab {cb x y} {
    lassign $cb x1 y1 x2 y2
    if {$x < $x1 + 0.7 || $x > $x2 - 2.2} { error "tab at $x is off the top plate ($x1 to $x2)" }
    paint_box m4 [expr {$x - 0.3}] [expr {$y2 - 1.9}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc port_labels {ports ytop} {
    global risers reach
    set i 0
    foreach net $ports {
        set xr [lindex $risers($net) 0]
        paint_box m2 [expr {$xr - 0.13}] [tcl::mathfunc::min {*}$reach($net,$xr)] [expr {$xr + 0.13}] $ytop
        box [sn [expr {$xr - 0.13}]]um [sn [expr {$ytop - 0.3}]]um [sn [expr {$xr + 0.13}]]um [sn $ytop]um
        label $net c metal2
        port make [incr i]
    }
}

# a res_high_po unit standing at x from yb, its ends to the channels below and above
proc resistor {name l x yb chan_bottom net_bottom chan_top net_top} {
    set cb [place_res $name $l $x $yb]
    set mid [expr {([lindex $cb 1] + [lindex $cb 3]) / 2}]
    set b [bound xpc [lindex $cb 0] [lindex $cb 1] [lindex $cb 2] $mid]
    set t [bound xpc [lindex $cb 0] $mid [lindex $cb 2] [lindex $cb 3]]
    column [expr {([lindex $b 0] + [lindex $b 2]) / 2}] [expr {[lindex $b 3] - 0.1}] $net_bottom $chan_bottom down li
    column [expr {([lindex $t 0] + [lindex $t 2]) / 2}] [expr {[lindex $t 1] + 0.1}] $net_top $chan_top up li
    return $cb
}
