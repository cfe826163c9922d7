drc off
snap internal
set cell baize_core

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
mim baize_core_ch 35.2 35.2
mim baize_core_cc 21 21
mim baize_core_cb 5 5
load $cell -force
box 0 0 0 0

# geometry
set pitch 0.9
set spine_pitch 1.4
set gap 0.7
set x0 10.0
set band_below 1.6
set band_above 0.9

# rows: tap KIND NET | ring KIND NET ... end | well NET ... end |
# dev NAME MODEL W L NF {S/D nets left to right} GATE | res NAME L BOTTOM TOP
set row(1) {
    {tap p vss}
    {dev MNe nfet_01v8 0.42 0.15 1 {enb vss} en}
    {dev Mx1 nfet_01v8 0.42 0.15 1 {ibn vss} enb}
    {dev Mx3 nfet_01v8 0.42 0.15 1 {o1 vss} enb}
    {dev Mx4 nfet_01v8 0.42 0.15 1 {vout vss} enb}
    {dev Mn0 nfet_01v8 2 2 1 {ibn vss} ibn}
    {dev Mn1 nfet_01v8 2 2 1 {pb vss} ibn}
    {tap p vss}
    {dev MD1 nfet_01v8_lvt 5 1 1 {vss vss} vss}
    {dev M3a nfet_01v8_lvt 5 1 1 {od1 vss} od1}
    {dev M4a nfet_01v8_lvt 5 1 1 {o1 vss} od1}
    {dev M3b nfet_01v8_lvt 5 1 1 {od1 vss} od1}
    {dev M4b nfet_01v8_lvt 5 1 1 {o1 vss} od1}
    {dev M3c nfet_01v8_lvt 5 1 1 {od1 vss} od1}
    {dev M4c nfet_01v8_lvt 5 1 1 {o1 vss} od1}
    {dev M3d nfet_01v8_lvt 5 1 1 {od1 vss} od1}
    {dev M4d nfet_01v8_lvt 5 1 1 {o1 vss} od1}
    {dev MD2 nfet_01v8_lvt 5 1 1 {vss vss} vss}
    {tap p vss}
    {dev M5a nfet_01v8_lvt 5 1 4 {vss vout vss vout vss} o1}
    {dev M5b nfet_01v8_lvt 5 1 4 {vss vout vss vout vss} o1}
    {dev M5c nfet_01v8_lvt 5 1 4 {vss vout vss vout vss} o1}
    {dev M5d nfet_01v8_lvt 5 1 4 {vss vout vss vout vss} o1}
    {dev M5e nfet_01v8_lvt 5 1 4 {vss vout vss vout vss} o1}
    {tap p vss}
    {res Rz 5 o1 cz}
    {tap p vss}
}
# mirror units interdigitated about the diode unit, input pair as ABBAABBA
# about one centroid with dummies at the ends, in a guard ring of its own
set row(2) {
    {well vdd}
    {tap n vdd}
    {dev MPe pfet_01v8 0.42 0.15 1 {enb vdd} en}
    {dev Mx2 pfet_01v8 0.42 0.15 1 {pb vdd} en}
    {tap n vdd}
    {dev MD3 pfet_01v8 2 2 1 {vdd vdd} vdd}
    {dev Mp2a pfet_01v8 2 2 1 {vout vdd} pb}
    {dev Mp1a pfet_01v8 2 2 1 {tail vdd} pb}
    {dev Mp2b pfet_01v8 2 2 1 {vout vdd} pb}
    {dev Mp2c pfet_01v8 2 2 1 {vout vdd} pb}
    {dev Mp1b pfet_01v8 2 2 1 {tail vdd} pb}
    {dev Mp2d pfet_01v8 2 2 1 {vout vdd} pb}
    {dev Mp2e pfet_01v8 2 2 1 {vout vdd} pb}
    {dev Mp0 pfet_01v8 2 2 1 {pb vdd} pb}
    {dev Mp2f pfet_01v8 2 2 1 {vout vdd} pb}
    {dev Mp2g pfet_01v8 2 2 1 {vout vdd} pb}
    {dev Mp1c pfet_01v8 2 2 1 {tail vdd} pb}
    {dev Mp2h pfet_01v8 2 2 1 {vout vdd} pb}
    {dev Mp2i pfet_01v8 2 2 1 {vout vdd} pb}
    {dev Mp1d pfet_01v8 2 2 1 {tail vdd} pb}
    {dev Mp2j pfet_01v8 2 2 1 {vout vdd} pb}
    {dev MD4 pfet_01v8 2 2 1 {vdd vdd} vdd}
    {tap n vdd}
    {ring n vdd}
    {dev MD5 pfet_01v8_lvt 10 5 1 {vdd vdd} vdd}
    {dev M1a pfet_01v8_lvt 10 5 1 {od1 tail} vout}
    {dev M2a pfet_01v8_lvt 10 5 1 {o1 tail} vh}
    {dev M2b pfet_01v8_lvt 10 5 1 {o1 tail} vh}
    {dev M1b pfet_01v8_lvt 10 5 1 {od1 tail} vout}
    {dev M1c pfet_01v8_lvt 10 5 1 {od1 tail} vout}
    {dev M2c pfet_01v8_lvt 10 5 1 {o1 tail} vh}
    {dev M2d pfet_01v8_lvt 10 5 1 {o1 tail} vh}
    {dev M1d pfet_01v8_lvt 10 5 1 {od1 tail} vout}
    {dev MD6 pfet_01v8_lvt 10 5 1 {vdd vdd} vdd}
    {end}
    {end}
}
# switch first, in its own ring, next to the bootstrap cap on the left
set row(3) {
    {ring p vss}
    {dev Msw nfet_01v8 1 0.3 1 {vin vh} vg}
    {end}
    {dev Mb nfet_01v8 0.5 0.15 1 {cbot vin} vg}
    {dev M4 nfet_01v8 1 0.15 1 {cbot vss} sbdd}
    {dev Mprot nfet_01v8 1 0.15 1 {vg pp} vdd}
    {dev Mpd nfet_01v8 1 0.15 1 {pp vss} sbd}
    {dev M8 nfet_01v8 0.42 0.5 1 {z vin} st}
    {tap p vss}
    {dev MN1 nfet_01v8 0.84 0.15 1 {sb x1} smp}
    {dev MN2 nfet_01v8 0.84 0.15 1 {x1 vss} en}
    {dev MN3 nfet_01v8 0.5 0.15 1 {st vss} sb}
    {dev MN4 nfet_01v8 0.5 0.15 1 {sbd vss} st}
    {dev MN5 nfet_01v8 0.42 0.15 1 {sd1 vss} sbd}
    {dev MN6 nfet_01v8 0.42 0.15 1 {sd2 vss} sd1}
    {dev MN7 nfet_01v8 0.42 0.15 1 {sd3 vss} sd2}
    {dev MN8 nfet_01v8 0.42 0.15 1 {sd4 vss} sd3}
    {dev MN9 nfet_01v8 0.42 0.15 1 {sd5 vss} sd4}
    {dev MN10 nfet_01v8 0.42 0.15 1 {sbdd vss} sd5}
    {tap p vss}
}
# bootstrap pfets sit in their own well on the boosted node
set row(4) {
    {well vdd}
    {tap n vdd}
    {dev MP1 pfet_01v8 0.84 0.15 1 {sb vdd} smp}
    {dev MP2 pfet_01v8 0.84 0.15 1 {sb vdd} en}
    {dev MP3 pfet_01v8 0.84 0.35 1 {st vdd} sb}
    {dev MP4 pfet_01v8 1 0.15 1 {sbd vdd} st}
    {dev MP5 pfet_01v8 0.42 0.15 1 {sd1 vdd} sbd}
    {dev MP6 pfet_01v8 0.42 0.15 1 {sd2 vdd} sd1}
    {dev MP7 pfet_01v8 0.42 0.15 1 {sd3 vdd} sd2}
    {dev MP8 pfet_01v8 0.42 0.15 1 {sd4 vdd} sd3}
    {dev MP9 pfet_01v8 0.42 0.15 1 {sd5 vdd} sd4}
    {dev MP10 pfet_01v8 0.42 0.15 1 {sbdd vdd} sd5}
    {dev M6 pfet_01v8 0.42 0.15 1 {z vdd} st}
    {tap n vdd}
    {end}
    {skip 2.0}
    {well ctop}
    {tap n ctop}
    {dev Mtop pfet_01v8 1 0.25 1 {vg ctop} z}
    {dev Mchg pfet_01v8 0.42 0.5 1 {ctop vdd} vg}
    {tap n ctop}
    {end}
}

# channels, bottom up: tracks for the gates of the row below, one track
# both rows reach, tracks for the sources and drains of the row above
set chan(0) {{} {} {enb vss ibn o1 vout pb od1}}
set chan(1) {{en enb ibn vss od1 cz} {o1} {enb vdd pb tail od1 vout}}
# hold node fenced by quiet tracks and kept far from vin
# a grounded shield (=vss) runs between successive stages of the gate-drive
# chain, whose edges are opposite, and on both sides of z
set chan(2) {{en pb vout vdd} {vh} {vss cbot vg =vss z =vss pp x1 sb =vss st =vss sbd =vss sd1 =vss sd2 =vss sd3 =vss sd4 =vss sd5 =vss sbdd vin}}
set chan(3) {{vg =vss sbdd vdd sbd =vss st smp sb en sd1 =vss sd2 =vss sd3 =vss sd4 =vss sd5} {} {sb vdd st =vss sbd =vss sd1 =vss sd2 =vss sd3 =vss sd4 =vss sd5 =vss sbdd =vss z =vss vg ctop}}
set chan(4) {{smp en sb =vss st =vss sbd =vss sd1 =vss sd2 =vss sd3 =vss sd4 =vss sd5 =vss z =vss vg} {} {}}

# metal4 spines by group, as rows beside, channels served, nets left to right
# the switch's nets and supplies stay beside its rows, so that the hold cap
# sits over nothing
set spine_groups {
    {3 4} {2 3 4} {z - smp vin cbot ctop vg sb - st - sbd - sd1 - sd2 - sd3 - sd4 - sd5 - sbdd en vdd vss}
    {1 2} {0 1 2} {ibn enb pb o1 od1 cz}
    {1 2} {0 1 2} {vss vdd en vout}
}
set ports {vdd vss en ibn smp vin vout}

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
set stubs {}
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

set y 1.0
set chan_y(0) $y
set y [expr {$y + [chan_height 0]}]
foreach rowno {1 2 3 4} {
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
    if {$rowno in {1 3}} { strip p [expr {$x0 - 0.3}] [expr {$x - $gap}] $base }
    set rowx($rowno) $x
    set band($rowno) [list $bottom [expr {$rowtop + $band_above}]]
    set y [expr {$rowtop + $band_above}]
    set chan_y($rowno) $y
    set y [expr {$y + [chan_height $rowno]}]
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

# hold and compensation caps over nothing above the buffer, bootstrap cap
# left of the switch, bottom plates to spines on metal3, top plates by metal4 tabs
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
lassign $band(3) b3 t3
set xc [expr {$group_end(1) + 3.0}]
set ch [place_cap baize_core_ch $xc [expr {$b3 + 1.5}] 0]
connector vss [lindex $ch 0] [expr {[lindex $ch 1] + 3.0}]
# hold node straight down to its track in channel 2
set xv [expr {[lindex $ch 0] + 3.0}]
set yv [track_y 2 vh up]
rect m4 [expr {$xv - 0.3}] [expr {$yv - 0.3}] [expr {$xv + 0.3}] [expr {[lindex $ch 1] + 2.0}]
rect via3 [expr {$xv - 0.16}] [expr {$yv - 0.16}] [expr {$xv + 0.16}] [expr {$yv + 0.16}]
box [g [expr {$xv - 0.3}]]um [g [expr {$yv - 0.3}]]um [g [expr {$xv + 0.3}]]um [g [expr {$yv + 0.3}]]um
label vh c metal4

set cc [place_cap baize_core_cc $xc [expr {[lindex $ch 3] + 2.0}] 1]
connector cz [top_tab $cc right [expr {[lindex $cc 1] + 3.0}]] [expr {[lindex $cc 1] + 3.0}]
connector vout [lindex $cc 2] [expr {[lindex $cc 3] - 3.0}]

set cb [place_cap baize_core_cb [expr {$x0 - 11.0}] [expr {($b3 + $t3) / 2 - 3.0}] 1]
connector ctop [top_tab $cb right [expr {$b3 + 0.5}]] [expr {$b3 + 0.5}]
connector cbot [lindex $cb 2] [expr {$t3 - 0.5}]

# spines, ports labelled at the top of the last spine of each port net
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
puts "baize_core: [lmap v [box values] { expr {$v / 200.0} }] um"
writeall force
gds write $cell
quit -noprompt
