drc off
snap internal

proc g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc bound {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    select clear
    select area $layer
    set b [select bbox]
    select clear
    if {$b eq "" || $b eq "0 0 1 1"} { error "no $layer in $x1 $y1 $x2 $y2" }
    return [lmap v $b { expr {$v / 200.0} }]
}
proc cellbox {inst} {
    select cell $inst
    set b [lmap v [box values] { expr {$v / 200.0} }]
    select clear
    return $b
}

# caps from the kit's MIM drawing routine, because the generator's check
# stops at 30 um and Ch is 35.2 um
proc mim {name w l} {
    load $name -force
    box 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    save $name
}

# a cell of nx res_high_po fingers of length l side by side, from the kit's drawing routine
proc fingers {name l nx} {
    load $name -force
    box 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l $l nx $nx guard 0]]
    save $name
}

# geometry defaults; a script may set its own after sourcing
set pitch 0.9
set spine_pitch 1.4
set gap 0.7
set x0 10.0
set band_below 1.6
set band_above 0.9
set stubs {}

# placement
proc place_dev {name model w l nf x base} {
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p botc 0
    box -400um -400um -400um -400um
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    set cb [cellbox $name]
    set cont [expr {[string match p* $model] ? "pdiffc" : "ndiffc"}]
    set c [bound $cont {*}$cb]
    select cell $name
    box [g [lindex $cb 0]]um [g [lindex $cb 1]]um [g [lindex $cb 0]]um [g [lindex $cb 1]]um
    move to [g $x]um [g [expr {$base + 0.06 - ([lindex $c 1] - [lindex $cb 1])}]]um
    select clear
    return [cellbox $name]
}
proc place_res {name l x base} {
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p guard 0
    box -400um -400um -400um -400um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
    set cb [cellbox $name]
    select cell $name
    box [g [lindex $cb 0]]um [g [lindex $cb 1]]um [g [lindex $cb 0]]um [g [lindex $cb 1]]um
    move to [g $x]um [g $base]um
    select clear
    return [cellbox $name]
}

# stubs: x y net channel direction
proc stub {x y net dir} {
    global stubs rowno
    set c [expr {$dir eq "up" ? $rowno : $rowno - 1}]
    lappend stubs [list $x $y $net $c $dir]
}

proc tap {kind net x base} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cc [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $d $x [expr {$base - 0.9}] [expr {$x + 0.6}] [expr {$base + 1.0}]
    rect $cc [expr {$x + 0.17}] [expr {$base + 0.12}] [expr {$x + 0.43}] [expr {$base + 0.88}]
    rect li [expr {$x + 0.17}] [expr {$base + 0.04}] [expr {$x + 0.43}] [expr {$base + 0.96}]
    rect mcon [expr {$x + 0.215}] [expr {$base + 0.3}] [expr {$x + 0.385}] [expr {$base + 0.7}]
    rect m1 [expr {$x + 0.17}] [expr {$base + 0.24}] [expr {$x + 0.43}] [expr {$base + 0.76}]
    stub [expr {$x + 0.3}] [expr {$base + 0.3}] $net down
    return [expr {$x + 0.6}]
}
# body strip under a row, tied through the row's taps
proc strip {kind x1 x2 base} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cc [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $d $x1 [expr {$base - 0.9}] $x2 [expr {$base - 0.4}]
    rect $cc [expr {$x1 + 0.165}] [expr {$base - 0.735}] [expr {$x2 - 0.165}] [expr {$base - 0.565}]
    rect li [expr {$x1 + 0.085}] [expr {$base - 0.815}] [expr {$x2 - 0.085}] [expr {$base - 0.485}]
}
proc ring {kind net x1 y1 x2 y2} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cc [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {a b c e} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect $d $a $b $c $e
    }
    set i1 [expr {$x1 + 0.165}]; set i2 [expr {$x2 - 0.165}]
    set j1 [expr {$y1 + 0.165}]; set j2 [expr {$y2 - 0.165}]
    foreach {a b c e} [list $i1 $j1 $i2 [expr {$j1 + 0.17}] $i1 [expr {$j2 - 0.17}] $i2 $j2 \
                           $i1 $j1 [expr {$i1 + 0.17}] $j2 [expr {$i2 - 0.17}] $j1 $i2 $j2] {
        rect $cc $a $b $c $e
        rect li [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$e + 0.08}]
    }
    rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x1 + 0.335}] [expr {$y1 + 0.335}]
    rect m1 [expr {$x1 + 0.105}] [expr {$y1 + 0.105}] [expr {$x1 + 0.395}] [expr {$y1 + 0.395}]
    stub [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] $net down
}

# sources, drains and gate of a placed transistor
proc wire_dev {name model nf cb nets gate} {
    set cont [expr {[string match p* $model] ? "pdiffc" : "ndiffc"}]
    set c [bound $cont {*}$cb]
    set span [expr {[lindex $c 2] - [lindex $c 0] - 0.17}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {[lindex $c 0] + 0.085 + $i * $span / $nf}]
        stub $x [expr {[lindex $c 1] + 0.1}] [lindex $nets $i] down
    }
    set p [bound polycont {*}$cb]
    rect m1 [expr {[lindex $p 0] - 0.06}] [expr {[lindex $p 1] - 0.03}] \
            [expr {[lindex $p 2] + 0.06}] [expr {[lindex $p 3] + 0.03}]
    stub [expr {([lindex $p 0] + [lindex $p 2]) / 2}] [expr {[lindex $p 1]}] $gate up
}
proc wire_res {cb bottom top} {
    set mid [expr {([lindex $cb 1] + [lindex $cb 3]) / 2}]
    set b [bound xpc [lindex $cb 0] [lindex $cb 1] [lindex $cb 2] $mid]
    set t [bound xpc [lindex $cb 0] $mid [lindex $cb 2] [lindex $cb 3]]
    stub [expr {([lindex $b 0] + [lindex $b 2]) / 2}] [expr {[lindex $b 3] - 0.1}] $bottom down
    stub [expr {([lindex $t 0] + [lindex $t 2]) / 2}] [expr {[lindex $t 1] + 0.1}] $top up
}

proc chan_height {n} {
    global pitch chan
    set tracks [llength [concat {*}$chan($n)]]
    return [expr {($tracks + 1) * $pitch}]
}

# rows bottom up from y0, each with its channel below; sets chan_y, rowx, band
# rows listed in prows are nfet rows, with a p-type body strip under them
proc place_rows {rownos prows {y0 1.0}} {
    global row chan chan_y rowx band x0 gap band_below band_above rowno

    set y $y0
    set chan_y(0) $y
    set y [expr {$y + [chan_height 0]}]
    foreach rowno $rownos {
        set bottom $y
        set base [expr {$y + $band_below}]
        set x $x0
        set rowtop [expr {$base + 1.0}]
        set open {}
        foreach item $row($rowno) {
            set kind [lindex $item 0]
            switch $kind {
                tap {
                    set x [expr {[tap [lindex $item 1] [lindex $item 2] $x $base] + $gap}]
                }
                dev {
                    lassign $item - name model w l nf nets gate
                    set cb [place_dev $name $model $w $l $nf $x $base]
                    wire_dev $name $model $nf $cb $nets $gate
                    set x [expr {[lindex $cb 2] + $gap}]
                    set rowtop [expr {max($rowtop, [lindex $cb 3])}]
                }
                res {
                    lassign $item - name l bot tp
                    set cb [place_res $name $l $x [expr {$base + 0.5}]]
                    wire_res $cb $bot $tp
                    set x [expr {[lindex $cb 2] + $gap}]
                    set rowtop [expr {max($rowtop, [lindex $cb 3])}]
                }
                ring {
                    lappend open [list ring [lindex $item 1] [lindex $item 2] $x]
                    set x [expr {$x + 1.0}]
                }
                well {
                    lappend open [list well [lindex $item 1] - $x]
                    set x [expr {$x + 0.5}]
                }
                skip {
                    set x [expr {$x + [lindex $item 1]}]
                }
                end {
                    lassign [lindex $open end] what kd net xs
                    set open [lrange $open 0 end-1]
                    if {$what eq "ring"} {
                        set x [expr {$x - $gap + 1.0}]
                        ring $kd $net $xs [expr {$base - 1.0}] $x [expr {$rowtop + 1.0}]
                        set rowtop [expr {$rowtop + 1.0}]
                        set x [expr {$x + $gap}]
                    } else {
                        strip n $xs [expr {$x - $gap}] $base
                        rect nwell [expr {$xs - 0.5}] [expr {$base - 1.2}] [expr {$x - $gap + 0.5}] [expr {$rowtop + 0.3}]
                    }
                }
            }
        }
        if {$rowno in $prows} { strip p [expr {$x0 - 0.3}] [expr {$x - $gap}] $base }
        set rowx($rowno) $x
        set band($rowno) [list $bottom [expr {$rowtop + $band_above}]]
        set y [expr {$rowtop + $band_above}]
        set chan_y($rowno) $y
        set y [expr {$y + [chan_height $rowno]}]
    }
}

# tracks
proc track_y {c net dir} {
    global chan chan_y pitch
    lassign $chan($c) lower shared upper
    if {$dir eq "up"} {
        set i [lsearch -exact [concat $lower $shared] $net]
    } else {
        set i [lsearch -exact [concat $shared $upper] $net]
        if {$i >= 0} { incr i [llength $lower] }
    }
    if {$i < 0} { error "net $net has no track in channel $c ($dir)" }
    return [expr {$chan_y($c) + $pitch * ($i + 1)}]
}
proc via_stack {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# stubs down or up to their tracks, tracks joined to the spines, shields tied
proc route {} {
    global stubs span spx spy spine_groups rowx group_end spine_pitch chan chan_y pitch ntracks

    foreach s $stubs {
        lassign $s x y net c dir
        set ty [track_y $c $net $dir]
        rect m1 [expr {$x - 0.115}] [expr {min($y, $ty)}] [expr {$x + 0.115}] [expr {max($y, $ty)}]
        via_stack $x $ty
        set key "$c,$net,$ty"
        if {![info exists span($key)]} { set span($key) [list $x $x $ty] }
        lassign $span($key) a b t
        set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}] $ty]
    }

    set xs -1000
    set group 0
    foreach {rows chans nets} $spine_groups {
        set xr [tcl::mathfunc::max {*}[lmap r $rows { set rowx($r) }]]
        set xs [expr {max($xs + $spine_pitch, $xr + 2.0)}]
        foreach net $nets {
            if {$net ne "-"} { lappend spx($net) [list $xs $chans] }
            set xs [expr {$xs + $spine_pitch}]
        }
        set xs [expr {$xs - $spine_pitch}]
        set group_end([incr group]) $xs
    }
}
proc serving {net c} {
    global spx
    if {![info exists spx($net)]} { return {} }
    lmap s $spx($net) { if {$c in [lindex $s 1]} { lindex $s 0 } else continue }
}
proc tie {net x y} {
    global spy
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    lappend spy($net,$x) $y
}
proc paint_tracks {} {
    global span spx ntracks chan chan_y pitch
    foreach key [lsort [array names span]] {
        lassign [split $key ,] c net
        lassign $span($key) a b ty
        set xt [serving $net $c]
        incr ntracks($net)
        if {$ntracks($net) > 1 && ![info exists spx($net)]} { error "net $net needs a spine" }
        if {[info exists spx($net)] && ![llength $xt]} { error "no spine of $net serves channel $c" }
        foreach x $xt { tie $net $x $ty }
        set a [tcl::mathfunc::min $a {*}$xt]
        set b [tcl::mathfunc::max $b {*}$xt]
        rect m3 [expr {$a - 0.25}] [expr {$ty - 0.25}] [expr {$b + 0.25}] [expr {$ty + 0.25}]
    }

    # shields to the nearest spine of their net
    foreach c [array names chan] {
        set keys [array names span "$c,*"]
        if {![llength $keys]} continue
        set xa [tcl::mathfunc::min {*}[lmap k $keys { lindex $span($k) 0 }]]
        set i 0
        foreach net [concat {*}$chan($c)] {
            incr i
            if {[string index $net 0] ne "="} continue
            set net [string range $net 1 end]
            set ty [expr {$chan_y($c) + $pitch * $i}]
            set xb [tcl::mathfunc::min {*}[serving $net $c]]
            rect m3 [expr {$xa - 0.25}] [expr {$ty - 0.25}] [expr {$xb + 0.25}] [expr {$ty + 0.25}]
            tie $net $xb $ty
        }
    }

}
proc place_cap {cell x y flip} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell
    if {$flip} { select cell ${cell}_0; sideways; move to [g $x]um [g $y]um; select clear }
    return [cellbox ${cell}_0]
}
proc connector {net xa y} {
    global spx
    set xs {}
    foreach s $spx($net) {
        set x [lindex $s 0]
        if {$xs eq "" || abs($x - $xa) < abs($xs - $xa)} { set xs $x }
    }
    rect m3 [expr {min($xa, $xs) - 0.3}] [expr {$y - 0.3}] [expr {max($xa, $xs) + 0.3}] [expr {$y + 0.3}]
    tie $net $xs $y
}
proc top_tab {cb side y} {
    if {$side eq "left"} {
        set xa [expr {[lindex $cb 0] - 1.8}]
        rect m4 [expr {$xa - 0.3}] [expr {$y - 0.3}] [expr {[lindex $cb 0] + 1.2}] [expr {$y + 0.3}]
    } else {
        set xa [expr {[lindex $cb 2] + 1.8}]
        rect m4 [expr {[lindex $cb 2] - 1.2}] [expr {$y - 0.3}] [expr {$xa + 0.3}] [expr {$y + 0.3}]
    }
    rect via3 [expr {$xa - 0.16}] [expr {$y - 0.16}] [expr {$xa + 0.16}] [expr {$y + 0.16}]
    return $xa
}

# spines, ports labelled at the top of the last spine of each port net
proc finish {cell ports} {
    global spx spy
    set i 0
    foreach key [lsort [array names spy]] {
        lassign [split $key ,] net xs
        set lo [tcl::mathfunc::min {*}$spy($key)]
        set hi [tcl::mathfunc::max {*}$spy($key)]
        rect m4 [expr {$xs - 0.3}] [expr {$lo - 0.3}] [expr {$xs + 0.3}] [expr {$hi + 0.3}]
    }
    foreach net $ports {
        set xs [lindex $spx($net) end 0]
        set hi [tcl::mathfunc::max {*}$spy($net,$xs)]
        box [g [expr {$xs - 0.3}]]um [g [expr {$hi - 0.3}]]um [g [expr {$xs + 0.3}]]um [g [expr {$hi + 0.3}]]um
        label $net c metal4
        port make [incr i]
    }

    select top cell
    puts "$cell: [lmap v [box values] { expr {$v / 200.0} }] um"
    writeall force
    gds write $cell
    lef write $cell -hide
}
