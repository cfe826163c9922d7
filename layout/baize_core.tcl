source [file join [file dirname [info script]] rows.tcl]
source [file join [file dirname [info script]] paint.tcl]
set cell baize_core

# a dry pass places nothing, so that the stubs are known before the channels are sized
set dry 0
proc rect {layer x1 y1 x2 y2} {
    global dry
    if {$dry} return
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

mim baize_core_ch 35.2 35.2
mim baize_core_cc 21 21
mim baize_core_cb 5 5
load $cell -force
box 0 0 0 0

# pitch of metal1 tracks and metal2 spines
set P 0.46
array set layers {
    n {ndiff ndc nfet} nlvt {ndiff ndc nfetlvt}
    p {pdiff pdc pfet} plvt {pdiff pdc pfetlvt}
    tapp {psd psc} tapn {nsd nsc}
}

# rows: {tap p|n NET} {mos KIND W {NET {NAME L GATE} NET ...}} {res NAME L BOTTOM TOP}
# {cmos GROUPS} {gap D} {nwell} ... {endwell} {strip p|n NET} ... {endstrip}; a net of "-"
# is a diffusion node with no contact.
# sources and drains drop on local interconnect into the channel below their row,
# gates rise into the channel above

# buffer: bias and enable switches, the nfet mirror AABBBBAA sharing its sources with
# the output stage's 20 fingers, a dummy at each end
set rowsA(1) {
    {strip p vss}
    {tap p vss}
    {mos n 0.42 {enb {MNe 0.15 en} vss {Mx1 0.15 enb} ibn}}
    {mos n 0.42 {o1 {Mx3 0.15 enb} vss {Mx4 0.15 enb} vout}}
    {mos n 2 {ibn {Mn0 2 ibn} vss {Mn1 2 ibn} pb}}
    {tap p vss}
    {mos nlvt 5 {vss {MD1 1 vss} vss {M3a 1 od1} od1 {M3b 1 od1} vss {M4a 1 od1} o1 {M4b 1 od1}
        vss {M4c 1 od1} o1 {M4d 1 od1} vss {M3c 1 od1} od1 {M3d 1 od1} vss
        {M5a 1 o1} vout {M5b 1 o1} vss {M5c 1 o1} vout {M5d 1 o1} vss {M5e 1 o1} vout
        {M5f 1 o1} vss {M5g 1 o1} vout {M5h 1 o1} vss {M5i 1 o1} vout {M5j 1 o1} vss
        {M5k 1 o1} vout {M5l 1 o1} vss {M5m 1 o1} vout {M5n 1 o1} vss {M5o 1 o1} vout
        {M5p 1 o1} vss {M5q 1 o1} vout {M5r 1 o1} vss {M5s 1 o1} vout {M5t 1 o1} vss
        {MD2 1 vss} vss}}
    {tap p vss}
    {endstrip}
}
# pfet mirror: the diode unit, then output and tail units in drain-sharing pairs
set rowsA(2) {
    {nwell}
    {strip n vdd}
    {tap n vdd}
    {mos p 0.42 {enb {MPe 0.15 en} vdd {Mx2 0.15 en} pb}}
    {tap n vdd}
    {mos p 2 {pb {Mp0 2 pb} vdd {Mp2a 2 pb} vout {Mp2b 2 pb} vdd {Mp1a 2 pb} tail {Mp1b 2 pb}
        vdd {Mp2c 2 pb} vout {Mp2d 2 pb} vdd {Mp2e 2 pb} vout {Mp2f 2 pb} vdd {Mp1c 2 pb} tail
        {Mp1d 2 pb} vdd {Mp2g 2 pb} vout {Mp2h 2 pb} vdd {Mp2i 2 pb} vout {Mp2j 2 pb} vdd
        {MD3 2 vdd} vdd}}
    {tap n vdd}
    {endstrip}
    {endwell}
}
# input pair ABBAABBA (A = M1 on vout, B = M2 on vh) between dummies; Rz outside the well
set rowsA(3) {
    {nwell}
    {strip n vdd}
    {tap n vdd}
    {mos plvt 10 {vdd {MD5 5 vdd} vdd}}
    {mos plvt 10 {od1 {M1a 5 vout} tail {M2a 5 vh} o1 {M2b 5 vh} tail {M1b 5 vout} od1
        {M1c 5 vout} tail {M2c 5 vh} o1 {M2d 5 vh} tail {M1d 5 vout} od1}}
    {mos plvt 10 {vdd {MD6 5 vdd} vdd}}
    {tap n vdd}
    {endstrip}
    {endwell}
    {gap 0.6}
    {res Rz 5 o1 cz}
}

# switch: the sampling nfet at the left end, beside the hold cap, the gate-drive logic
# (nand, the level shifter's inverter, the delay chain), the bottom plate's switches,
# the gate's pull-down and the bootstrap pfets in a well of their own on the boosted node
set rowsB(1) {
    {mos n 1 {vh {Msw 0.3 vg} vin}}
    {tap p vss}
    {cmos {
        {0.84 0.84 {sb - vss} {sb vdd sb*} {{0.15 0.15 smp H} {0.15 0.15 en L}}}
        {0.5 0.84 {st vss} {st vdd} {{0.15 0.35 sb H}}}
        {0.42 0.42 {<vin z} {vdd >z} {{0.5 0.15 st L}}}
        {0.5 1 {vss sbd} {vdd >sbd} {{0.15 0.15 st L}}}
        {0.42 0.42 {d1 vss d2} {d1 vdd >d2} {{0.15 0.15 sbd H} {0.15 0.15 d1 L}}}
        {0.42 0.42 {d3 vss d4} {d3 vdd d4} {{0.15 0.15 d2 H} {0.15 0.15 d3 L}}}
        {0.42 0.42 {d5 vss sbdd} {d5 vdd >sbdd} {{0.15 0.15 d4 H} {0.15 0.15 d5 L}}}
    }}
    {gap 0.3}
    {tap p vss}
    {mos n 1 {vss {M4 0.15 sbdd} cbot}}
    {mos n 0.5 {cbot {Mb 0.15 vg} vin}}
    {mos n 0.5 {vss {Mdl 0.15 d2} pdm}}
    {mos n 1 {pdm {Mpd 0.15 sbd} - {Mprot 0.15 vdd} vg}}
    {tap p vss}
    {gap 0.3}
    {nwell}
    {tap n ctop}
    {mos p 0.42 {vdd {Mchg 0.5 vg} ctop}}
    {mos p 1 {ctop {Mtop 0.25 z} vg}}
    {tap n ctop}
    {endwell}
}

set ports {vdd vss en ibn smp vin vout}
# nets of the switch's drive: kept apart from each other and from vh
set drive {smp sb st sbd d2 sbdd z vg ctop cbot}

# terminal count of every net, so that a net met once gets no track
proc count_terms {rows} {
    global uses
    foreach item $rows {
        switch [lindex $item 0] {
            tap { incr uses([lindex $item 2]) }
            cmos {
                lassign [cmos_nets [lindex $item 1]] d u
                foreach n [concat $d $u] { incr uses($n) }
            }
            res { incr uses([lindex $item 3]); incr uses([lindex $item 4]) }
            mos {
                foreach {net g} [lindex $item 3] {
                    if {$net ne "-"} { incr uses($net) }
                    if {$g ne ""} { incr uses([lindex $g 2]) }
                }
            }
        }
    }
}
proc routed {net} {
    global uses ports
    expr {$net ne "-" && ($net in $ports || ([info exists uses($net)] && $uses($net) > 1))}
}

# nets that a row drops below and raises above, and its height
proc row_nets {rows} {
    set down {}
    set up {}
    set h 0.6
    foreach item $rows {
        switch [lindex $item 0] {
            tap { lappend down [lindex $item 2] }
            cmos {
                lassign [cmos_nets [lindex $item 1]] d u
                lappend down {*}$d
                lappend up {*}$u
                set h [expr {max($h, [cmos_height [lindex $item 1]])}]
            }
            res {
                lappend down [lindex $item 3]
                lappend up [lindex $item 4]
                set h [expr {max($h, [lindex $item 2] + 5.2)}]
            }
            mos {
                lassign $item - kind w seq
                set stag 0
                foreach {net g} $seq {
                    lappend down $net
                    if {$g ne ""} {
                        lappend up [lindex $g 2]
                        if {[lindex $g 1] < 0.3} { set stag 1 }
                    }
                }
                set h [expr {max($h, $w + ($stag ? 1.075 : 0.525))}]
            }
        }
    }
    set down [lsearch -all -inline -not -exact [lsort -unique [lmap n $down { expr {[routed $n] ? $n : "-"} }]] -]
    set up [lsearch -all -inline -not -exact [lsort -unique [lmap n $up { expr {[routed $n] ? $n : "-"} }]] -]
    list $down $up $h
}

# track order of a channel: the row below's gates, the shared nets, the row above's
# sources and drains; a set order(CHAN) overrides it; grounded shields (=vss) go
# between two drive nets and beside vh
proc chan_order {c lower upper} {
    global order drive drystubs
    set shared [lmap n $lower { expr {$n in $upper ? $n : [continue]} }]
    set lo [lmap n $lower { expr {$n in $shared ? [continue] : $n} }]
    set hi [lmap n $upper { expr {$n in $shared ? [continue] : $n} }]
    if {[info exists order($c)]} {
        set want [lsort [concat $lower $hi]]
        set have [lsort -unique [lmap n $order($c) { expr {[string index $n 0] eq "=" ? [continue] : $n} }]]
        if {$want ne $have} { error "order($c): $have against $want" }
        set pref $order($c)
    } else {
        set pref [concat $lo $shared $hi]
    }
    # a stub rising from below must end under one dropping from above at the same x
    set ups {}
    set downs {}
    foreach s $drystubs {
        lassign $s x y net ch dir
        if {$ch ne $c} continue
        if {$dir eq "up"} { lappend ups [list $x $net] } else { lappend downs [list $x $net] }
    }
    foreach u $ups {
        foreach d $downs {
            if {[lindex $u 1] ne [lindex $d 1] && abs([lindex $u 0] - [lindex $d 0]) < 0.345} {
                lappend below([lindex $d 1]) [lindex $u 1]
            }
        }
    }
    set list {}
    set left [lmap n $pref { expr {[string index $n 0] eq "=" ? [continue] : $n} }]
    while {[llength $left]} {
        set pick ""
        foreach n $left {
            set ok 1
            if {[info exists below($n)]} {
                foreach m $below($n) { if {$m in $left} { set ok 0 } }
            }
            if {$ok} { set pick $n; break }
        }
        if {$pick eq ""} { error "$c: no track order for $left" }
        lappend list $pick
        set left [lsearch -all -inline -not -exact $left $pick]
    }
    set bare [lmap n $pref { expr {[string index $n 0] eq "=" ? [continue] : $n} }]
    if {[info exists order($c)] && $list ne $bare} { error "order($c) breaks a stub: $list" }
    set out {}
    foreach n $list {
        set prev [lindex $out end]
        if {$prev ne ""} {
            if {($n in $drive && $prev in $drive) || ($n eq "vh" && $prev ni {vss vdd}) \
                    || ($prev eq "vh" && $n ni {vss vdd})} {
                lappend out =vss
            }
        }
        lappend out $n
    }
    return $out
}

# channels of a column, bottom up, from the rows' nets
proc plan_column {col} {
    global tracks
    upvar #0 rows$col rows
    set prev_up {}
    set n [llength [array names rows]]
    for {set r 1} {$r <= $n + 1} {incr r} {
        set down {}
        set up {}
        if {$r <= $n} { lassign [row_nets $rows($r)] down up }
        set c $col:[expr {$r - 1}]
        set tracks($c) [chan_order $c $prev_up $down]
        set prev_up $up
    }
}
proc chan_h {c} {
    global tracks P
    expr {([llength $tracks($c)] + 1) * $P}
}

proc stub {x y net c dir} {
    global stubs
    if {[routed $net]} { lappend stubs [list $x $y $net $c $dir] }
}

# transistors of one diffusion, left to right; returns the right edge
proc draw_mos {kind w seq x base cdown cup} {
    global layers
    lassign $layers($kind) diff cont gate
    set xs $x
    set last [expr {[llength $seq] - 1}]
    set prev {}
    for {set i 0} {$i <= $last} {incr i 2} {
        set net [lindex $seq $i]
        set wd [expr {$net eq "-" ? 0.28 : 0.30}]
        set xc [expr {$x + $wd / 2}]
        if {$net ne "-"} {
            set y1 [expr {$base + 0.12}]
            set y2 [expr {max($base + $w - 0.12, $y1 + 0.17)}]
            rect $cont [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
            rect li [expr {$xc - 0.085}] [expr {$y1 - 0.05}] [expr {$xc + 0.085}] [expr {$y2 + 0.08}]
            stub $xc $y1 $net $cdown down
        }
        set x [expr {$x + $wd}]
        if {$i == $last} break
        lassign [lindex $seq [expr {$i + 1}]] name l gnet
        set xg [expr {$x + $l / 2.0}]
        set level 0
        if {$l < 0.3 && $prev ne "" && [lindex $prev 2] < 0.3 && $xg - [lindex $prev 0] < 0.75} {
            set level [expr {1 - [lindex $prev 1]}]
        }
        set prev [list $xg $level $l]
        set yp [expr {$base + $w + 0.35 + 0.55 * $level}]
        set hw [expr {max(0.135, $l / 2.0)}]
        rect poly $x [expr {$base - 0.13}] [expr {$x + $l}] $yp
        rect poly [expr {$xg - $hw}] [expr {$yp - 0.165}] [expr {$xg + $hw}] [expr {$yp + 0.165}]
        rect $gate $x $base [expr {$x + $l}] [expr {$base + $w}]
        rect pc [expr {$xg - 0.085}] [expr {$yp - 0.085}] [expr {$xg + 0.085}] [expr {$yp + 0.085}]
        rect li [expr {$xg - 0.085}] [expr {$yp - 0.175}] [expr {$xg + 0.085}] [expr {$yp + 0.175}]
        stub $xg $yp $gnet $cup up
        set x [expr {$x + $l}]
    }
    rect $diff $xs $base $x [expr {$base + $w}]
    return $x
}

# logic drawn as in a standard cell: nfets below, pfets above, one vertical poly a gate,
# outputs on local interconnect straps across the gap, inputs on metal1 at one of two
# levels in the gap. A group is {WN WP {N-SIDE NETS} {P-SIDE NETS} {{LN LP GATE LEVEL} ...}};
# a net marked < drops into the channel below, > rises into the channel above, * reaches
# into the gap; vss below and vdd above go to their channels anyway
proc cmos_nets {groups} {
    set down {}
    set up {}
    set ext {}
    set outs {}
    foreach grp $groups {
        lassign $grp wn wp nn pn gates
        foreach n $nn p $pn {
            set bn [string trim $n "<>*"]
            set bp [string trim $p "<>*"]
            if {$bn eq "vss" || [string index $n 0] eq "<"} { lappend down $bn }
            if {$bp eq "vdd" || [string index $p 0] eq ">"} { lappend up $bp }
            if {$bn eq $bp || [string index $p end] eq "*"} { lappend outs $bp }
        }
    }
    foreach grp $groups {
        foreach gt [lindex $grp 4] {
            if {[lindex $gt 2] ni $outs} { lappend ext [lindex $gt 2] }
        }
    }
    list $down [concat $up [lsort -unique $ext]] [lsort -unique $ext]
}
proc cmos_height {groups} {
    set wn 0
    set wp 0
    foreach grp $groups {
        set wn [expr {max($wn, [lindex $grp 0])}]
        set wp [expr {max($wp, [lindex $grp 1])}]
    }
    expr {$wn + 1.3 + $wp}
}
proc draw_cmos {groups x base cdown cup} {
    global layers
    set wn 0
    foreach grp $groups { set wn [expr {max($wn, [lindex $grp 0])}] }
    set yt [expr {$base + $wn}]
    set yp [expr {$yt + 1.3}]
    set lev(L) [expr {$yt + 0.35}]
    set lev(H) [expr {$yt + 0.95}]
    lassign [cmos_nets $groups] - - ext
    # exits of the outside inputs, at the left end
    set xe $x
    foreach n $ext {
        set exit($n) [expr {$xe + 0.15}]
        set xe [expr {$xe + 0.4}]
    }
    set x [expr {$xe + 0.3}]
    set xw1 [expr {$x - 0.2}]
    set gap {}
    set pcs {}
    set pmax 0
    foreach grp $groups {
        lassign $grp wn1 wp nn pn gates
        set pmax [expr {max($pmax, $wp)}]
        set xs $x
        set cols {}
        for {set i 0} {$i < [llength $nn]} {incr i} {
            set n [lindex $nn $i]
            set p [lindex $pn $i]
            set xc [expr {$x + 0.2}]
            lappend cols $xc
            set bn [string trim $n "<>*"]
            set bp [string trim $p "<>*"]
            if {$bn ne "-"} {
                set y1 [expr {$yt - $wn1 + 0.12}]
                set y2 [expr {max($yt - 0.12, $y1 + 0.17)}]
                rect ndc [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
                rect li [expr {$xc - 0.085}] [expr {$y1 - 0.08}] [expr {$xc + 0.085}] [expr {$y2 + 0.08}]
                if {$bn eq "vss" || [string index $n 0] eq "<"} { stub $xc $y1 $bn $cdown down }
            }
            set y1 [expr {$yp + 0.12}]
            set y2 [expr {max($yp + $wp - 0.12, $y1 + 0.17)}]
            rect pdc [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
            rect li [expr {$xc - 0.085}] [expr {$y1 - 0.08}] [expr {$xc + 0.085}] [expr {$y2 + 0.08}]
            if {$bp eq "vdd" || [string index $p 0] eq ">"} { stub $xc $y2 $bp $cup up }
            if {$bn eq $bp} {
                rect li [expr {$xc - 0.085}] [expr {$yt - 0.2}] [expr {$xc + 0.085}] [expr {$yp + 0.2}]
                lappend gap [list $xc $bp]
            } elseif {[string index $p end] eq "*"} {
                rect li [expr {$xc - 0.085}] [expr {$lev(H) - 0.085}] [expr {$xc + 0.085}] [expr {$yp + 0.2}]
                lappend gap [list $xc $bp]
            }
            set x [expr {$x + 0.4}]
            if {$i == [llength $gates]} break
            lassign [lindex $gates $i] ln lp gnet level
            set lm [expr {max($ln, $lp)}]
            rect poly $x [expr {$yt - $wn1 - 0.13}] [expr {$x + $ln}] [expr {$yt + 0.65}]
            rect poly $x [expr {$yt + 0.65}] [expr {$x + $lp}] [expr {$yp + $wp + 0.13}]
            rect [lindex $layers(n) 2] $x [expr {$yt - $wn1}] [expr {$x + $ln}] $yt
            rect [lindex $layers(p) 2] $x $yp [expr {$x + $lp}] [expr {$yp + $wp}]
            set l [expr {$level eq "L" ? $ln : $lp}]
            lappend pcs [list $x $l $gnet $level [llength $cols]]
            set x [expr {$x + $lm}]
        }
        rect ndiff $xs [expr {$yt - $wn1}] $x $yt
        rect pdiff $xs $yp $x [expr {$yp + $wp}]
        # contacts of one net on one side, joined on metal1
        foreach side {n p} nets [list $nn $pn] y [list [expr {$yt - $wn1 / 2.0}] [expr {$yp + $wp / 2.0}]] {
            array unset at
            foreach net $nets xc $cols {
                set b [string trim $net "<>*"]
                if {$b ni {vss vdd -}} { lappend at($b) $xc }
            }
            foreach b [array names at] {
                if {[llength $at($b)] < 2} continue
                foreach xc $at($b) { mcon_at $xc $y }
                rect m1 [expr {[lindex $at($b) 0] - 0.145}] [expr {$y - 0.13}] [expr {[lindex $at($b) end] + 0.145}] [expr {$y + 0.13}]
            }
        }
        set x [expr {$x + 0.6}]
    }
    # the well's tap
    rect nsd $x $yp [expr {$x + 0.45}] [expr {$yp + 0.6}]
    set xc [expr {$x + 0.225}]
    rect nsc [expr {$xc - 0.085}] [expr {$yp + 0.12}] [expr {$xc + 0.085}] [expr {$yp + 0.48}]
    rect li [expr {$xc - 0.085}] [expr {$yp + 0.04}] [expr {$xc + 0.085}] [expr {$yp + 0.56}]
    stub $xc [expr {$yp + 0.48}] vdd $cup up
    set x [expr {$x + 0.45 + 0.6}]
    set xw2 [expr {$x - 0.6 + 0.2}]
    rect nwell $xw1 [expr {$yt + 0.65}] $xw2 [expr {$yp + $pmax + 0.3}]

    # gate contacts, offset away from a strap beside them, and the inputs' metal1
    set xgap [lmap g $gap { lindex $g 0 }]
    foreach pc $pcs {
        lassign $pc xg l gnet level
        set y $lev($level)
        set xc [expr {$xg + $l / 2.0}]
        set off 0
        foreach xs $xgap {
            if {$xs < $xg && $xg - $xs < 0.5} { set off 0.115 }
            if {$xs > $xg && $xs - $xg - $l < 0.5} { set off -0.115 }
        }
        set xc [expr {$xc + $off}]
        rect poly [expr {$xc - 0.135}] [expr {$y - 0.165}] [expr {$xc + 0.135}] [expr {$y + 0.165}]
        rect pc [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
        rect li [expr {$xc - 0.085}] [expr {$y - 0.175}] [expr {$xc + 0.085}] [expr {$y + 0.175}]
        mcon_at $xc $y
        lappend span($gnet,$level) $xc
    }
    foreach key [array names span] {
        lassign [split $key ,] gnet level
        set y $lev($level)
        set xs $span($key)
        if {[info exists exit($gnet)]} {
            set xe $exit($gnet)
            rect li [expr {$xe - 0.085}] [expr {$y - 0.085}] [expr {$xe + 0.085}] [expr {$y + 0.085}]
            mcon_at $xe $y
            stub $xe [expr {$y - 0.085}] $gnet $cup up
            lappend xs $xe
        } else {
            set src ""
            foreach g $gap {
                lassign $g xq n
                if {$n eq $gnet && $xq < [tcl::mathfunc::min {*}$xs]} { set src $xq }
            }
            if {$src eq ""} { error "no source of $gnet" }
            mcon_at $src $y
            lappend xs $src
        }
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.13}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.13}]
    }
    return $xw2
}

proc has_strip {rows} { expr {[lsearch -index 0 $rows strip] >= 0} }

# a body strip under a row: tap diffusion with contacts between the row's stubs,
# joined on metal1 and to the row's own taps, so that no device is far from a tap
proc draw_strip {kind net x1 x2 base from} {
    global stubs layers
    lassign $layers(tap$kind) d c
    set busy {}
    set ties {}
    foreach s [lrange $stubs $from end] {
        lassign $s x y n ch dir
        if {$dir ne "down" || $x < $x1 - 0.5 || $x > $x2 + 0.5} continue
        lappend busy $x
        if {$n eq $net} { lappend ties $x }
    }
    rect $d $x1 [expr {$base - 0.86}] $x2 [expr {$base - 0.45}]
    set yc [expr {$base - 0.655}]
    set xs {}
    for {set x [expr {$x1 + 0.3}]} {$x <= $x2 - 0.3} {set x [expr {$x + 0.05}]} {
        set free 1
        foreach b [concat $busy $xs] {
            if {abs($b - $x) < ([lsearch -exact $xs $b] >= 0 ? 1.5 : 0.45)} { set free 0; break }
        }
        if {$free} { lappend xs $x }
    }
    foreach x $xs {
        rect $c [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        rect li [expr {$x - 0.085}] [expr {$yc - 0.165}] [expr {$x + 0.085}] [expr {$yc + 0.165}]
        mcon_at $x $yc
    }
    foreach x $ties { mcon_at $x $yc }
    set all [concat $xs $ties]
    if {[llength $all]} {
        rect m1 [expr {[tcl::mathfunc::min {*}$all] - 0.145}] [expr {$yc - 0.13}] \
                [expr {[tcl::mathfunc::max {*}$all] + 0.145}] [expr {$yc + 0.13}]
    }
}

proc draw_row {col r x base} {
    global layers stubs
    upvar #0 rows$col rows
    set cdown $col:[expr {$r - 1}]
    set cup $col:$r
    set wtop 0.6
    set from [llength $stubs]
    set strips {}
    set wb [expr {[has_strip $rows($r)] ? 1.05 : 0.4}]
    foreach item $rows($r) {
        switch [lindex $item 0] {
            tap {
                lassign $layers(tap[lindex $item 1]) d c
                rect $d $x $base [expr {$x + 0.45}] [expr {$base + 0.6}]
                set xc [expr {$x + 0.225}]
                rect $c [expr {$xc - 0.085}] [expr {$base + 0.12}] [expr {$xc + 0.085}] [expr {$base + 0.48}]
                rect li [expr {$xc - 0.085}] [expr {$base + 0.07}] [expr {$xc + 0.085}] [expr {$base + 0.56}]
                stub $xc [expr {$base + 0.12}] [lindex $item 2] $cdown down
                set x [expr {$x + 0.45 + 0.5}]
            }
            cmos {
                set x [expr {[draw_cmos [lindex $item 1] $x $base $cdown $cup] + 0.5}]
            }
            mos {
                lassign $item - kind w seq
                set x [expr {[draw_mos $kind $w $seq $x $base $cdown $cup] + 0.5}]
                set wtop [expr {max($wtop, $w)}]
            }
            res {
                lassign $item - name l bot top
                set cb [place_res $name $l $x $base]
                set mid [expr {([lindex $cb 1] + [lindex $cb 3]) / 2}]
                set b [bound xpc [lindex $cb 0] [lindex $cb 1] [lindex $cb 2] $mid]
                set t [bound xpc [lindex $cb 0] $mid [lindex $cb 2] [lindex $cb 3]]
                stub [expr {([lindex $b 0] + [lindex $b 2]) / 2}] [expr {[lindex $b 3] - 0.1}] $bot $cdown down
                stub [expr {([lindex $t 0] + [lindex $t 2]) / 2}] [expr {[lindex $t 1] + 0.1}] $top $cup up
                set x [expr {[lindex $cb 2] + 0.5}]
                if {$::dry} { select cell $name; delete; select clear }
            }
            gap { set x [expr {$x + [lindex $item 1]}] }
            nwell {
                set ws $x
                set wtop 0.6
                set x [expr {$x + 0.25}]
            }
            endwell {
                set we [expr {$x - 0.5 + 0.25}]
                rect nwell $ws [expr {$base - $wb}] $we [expr {$base + $wtop + 0.3}]
                set x [expr {$we + 0.5}]
            }
            strip { set sx [lrange $item 1 2]; lappend sx $x }
            endstrip {
                lassign $sx kind net x1
                lappend strips [list $kind $net $x1 [expr {$x - 0.5}]]
            }
        }
    }
    foreach st $strips {
        lassign $st kind net x1 x2
        draw_strip $kind $net $x1 $x2 $base $from
    }
    return [expr {$x - 0.5}]
}

# a column of rows from x0, y0 upwards; returns its right and top edges
proc draw_column {col x0 y0} {
    global chan_y
    upvar #0 rows$col rows
    set n [llength [array names rows]]
    set y $y0
    set right $x0
    for {set r 1} {$r <= $n} {incr r} {
        set c $col:[expr {$r - 1}]
        set chan_y($c) $y
        set base [expr {$y + [chan_h $c] + ([has_strip $rows($r)] ? 0.95 : 0.45)}]
        set right [expr {max($right, [draw_row $col $r $x0 $base])}]
        set y [expr {$base + [lindex [row_nets $rows($r)] 2] + 0.1}]
    }
    set chan_y($col:$n) $y
    list $right [expr {$y + [chan_h $col:$n]}]
}

proc track_y {c i} {
    global chan_y P
    expr {$chan_y($c) + $P * ($i + 1)}
}
proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
}
proc via1_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc via2_at {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
proc via3_at {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# stubs to their tracks; a list of local-interconnect stubs for the clash check
proc drop_stubs {} {
    global stubs tracks span lis
    set lis {}
    foreach s $stubs {
        lassign $s x y net c dir
        set i [lsearch -exact $tracks($c) $net]
        if {$i < 0} { error "$net has no track in $c" }
        set ty [track_y $c $i]
        set y1 [expr {min($y, $ty - 0.085)}]
        set y2 [expr {max($y, $ty + 0.085)}]
        rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        # a stub of the same net close by shares its contact to the track
        set near ""
        if {[info exists span($c,$i)]} {
            foreach xo $span($c,$i) { if {abs($xo - $x) < 0.36} { set near $xo } }
        }
        if {$near eq ""} {
            mcon_at $x $ty
            lappend span($c,$i) $x
        } else {
            rect li [expr {min($x, $near) - 0.085}] [expr {$ty - 0.085}] [expr {max($x, $near) + 0.085}] [expr {$ty + 0.085}]
        }
        lappend lis [list $x $y1 $y2 $net]
    }
    set bad 0
    set n [llength $lis]
    for {set a 0} {$a < $n} {incr a} {
        lassign [lindex $lis $a] xa a1 a2 na
        for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
            lassign [lindex $lis $b] xb b1 b2 nb
            if {$na eq $nb || abs($xa - $xb) >= 0.34} continue
            if {$a1 < $b2 + 0.17 && $b1 < $a2 + 0.17} {
                puts "li clash: $na at $xa and $nb at $xb"
                incr bad
            }
        }
    }
    return $bad
}

# one metal2 spine for each net on more than one track, each port and each net
# a cap joins; placed from the net's preferred x outwards, clear of the others
proc place_spines {} {
    global tracks span spine spx pins ports drive P edge porty
    set need {}
    foreach c [array names tracks] {
        set i 0
        foreach n $tracks($c) {
            if {[string index $n 0] eq "="} { set n [string range $n 1 end] }
            if {[info exists span($c,$i)] || [string index [lindex $tracks($c) $i] 0] eq "="} {
                lappend ys($n) [track_y $c $i]
                if {[info exists span($c,$i)]} { lappend xs($n) {*}$span($c,$i) }
            }
            incr i
        }
    }
    foreach n [array names ys] {
        if {[llength $ys($n)] > 1 || $n in $ports || [info exists pins($n)]} { lappend need $n }
    }
    foreach n $ports { if {$n ni $need} { error "port $n has no track" } }
    set first [lmap n [array names spx] { expr {$n in $need ? $n : [continue]} }]
    set rest {}
    foreach n $need { if {$n ni $first} { lappend rest [list $n [llength $ys($n)]] } }
    set rest [lmap e [lsort -integer -decreasing -index 1 $rest] { lindex $e 0 }]
    set placed {}
    foreach n [concat $first $rest] {
        set lo [tcl::mathfunc::min {*}$ys($n)]
        set hi [tcl::mathfunc::max {*}$ys($n)]
        if {[info exists pins($n)]} {
            set lo [tcl::mathfunc::min $lo {*}$pins($n)]
            set hi [tcl::mathfunc::max $hi {*}$pins($n)]
        }
        if {[info exists porty($n)]} {
            set lo [expr {min($lo, $porty($n))}]
            set hi [expr {max($hi, $porty($n))}]
        }
        if {[info exists spx($n)]} {
            set x0 $spx($n)
        } else {
            set sx [lsort -real $xs($n)]
            set x0 [lindex $sx [expr {[llength $sx] / 2}]]
        }
        set x0 [expr {round($x0 / 0.005) * 0.005}]
        for {set k 0} {$k < 400} {incr k} {
            set x [expr {$x0 + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $P}]
            if {[info exists spx($n)] && $k > 0} { error "spine of $n at $x0 is not clear" }
            set ok 1
            foreach s $placed {
                lassign $s m xm mlo mhi
                set d $P
                if {($m in $drive || $m eq "vh") && ($n in $drive || $n eq "vh")} { set d [expr {3 * $P}] }
                if {abs($xm - $x) < $d - 0.001 && $lo < $mhi + 0.6 && $mlo < $hi + 0.6} { set ok 0; break }
            }
            if {$ok} break
        }
        lappend placed [list $n $x $lo $hi]
        set spine($n) [list $x $lo $hi]
    }
}

# tracks out to their spines, shields across their channel, spines
proc paint_routes {} {
    global tracks span spine
    foreach c [array names tracks] {
        set all {}
        foreach k [array names span $c,*] { lappend all {*}$span($k) }
        if {![llength $all]} continue
        set xa [expr {[tcl::mathfunc::min {*}$all] - 0.3}]
        set xb [expr {[tcl::mathfunc::max {*}$all] + 0.3}]
        set i 0
        foreach n $tracks($c) {
            set ty [track_y $c $i]
            if {[string index $n 0] eq "="} {
                set n [string range $n 1 end]
                set a $xa
                set b $xb
            } elseif {[info exists span($c,$i)]} {
                set a [expr {[tcl::mathfunc::min {*}$span($c,$i)] - 0.145}]
                set b [expr {[tcl::mathfunc::max {*}$span($c,$i)] + 0.145}]
            } else {
                incr i
                continue
            }
            if {[info exists spine($n)]} {
                set xs [lindex $spine($n) 0]
                set a [expr {min($a, $xs - 0.16)}]
                set b [expr {max($b, $xs + 0.16)}]
                via1_at $xs $ty
            }
            rect m1 $a [expr {$ty - 0.13}] $b [expr {$ty + 0.13}]
            incr i
        }
    }
    foreach n [array names spine] {
        lassign $spine($n) x lo hi
        rect m2 [expr {$x - 0.13}] [expr {$lo - 0.16}] [expr {$x + 0.13}] [expr {$hi + 0.16}]
    }
}

# a via stack from a track up to metal3, and metal3 on to y
proc drop {x ty y} {
    via1_at $x $ty
    via2_at $x $ty
    rect m3 [expr {$x - 0.3}] [expr {min($ty, $y) - 0.3}] [expr {$x + 0.3}] [expr {max($ty, $y) + 0.3}]
}
# the capm area of a placed cap: the cell's metal3 reaches 0.2 beyond it on the
# left (the right when flipped), top and bottom
proc capm {cb w {flip 0}} {
    lassign $cb x1 y1 x2
    if {$flip} { set x1 [expr {$x2 - 0.4 - $w}] }
    list [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x1 + 0.2 + $w}] [expr {$y1 + 0.2 + $w}]
}
proc label_at {net layer x y} {
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $net c $layer
}

# placement: the buffer's column at the bottom, the hold cap above its left part with
# the switch's column beside it, the compensation cap right of the buffer and the
# bootstrap cap right of the switch
set order(A:3) {cz vdd vout vh}
set order(B:0) {vh vss vin cbot vg pdm ctop vdd}
foreach col {A B} {
    upvar #0 rows$col rows
    foreach r [array names rows] { count_terms $rows($r) }
}
# cz reaches Cc's top plate too; the switch's column starts right of the hold cap
incr uses(cz)
set xb [expr {0.5 + 35.2 + 1.86 + 2.5}]
set dry 1
set stubs {}
foreach {col x0} [list A 0.5 B $xb] {
    upvar #0 rows$col rows
    foreach r [lsort -integer [array names rows]] { draw_row $col $r $x0 0 }
}
set drystubs $stubs
set dry 0
plan_column A
plan_column B
set stubs {}
lassign [draw_column A 0.5 0.5] a_right a_top

set ch [place_cap baize_core_ch 0.5 [expr {$a_top + 2.0}] 0]
if {abs([lindex $ch 2] + 2.5 - $xb) > 0.01} { error "hold cap is [lindex $ch 2]" }
lassign [draw_column B $xb $a_top] b_right b_top
set i [lsearch -exact $tracks(A:3) cz]
set cc [place_cap baize_core_cc [expr {$xb + 0.5}] [expr {$b_top + 1.0}] 1]
set cb [place_cap baize_core_cb [expr {[lindex $cc 2] + 1.8}] [expr {$b_top + 2.0}] 0]

# hold node: the cap's top plate down a metal4 tab to metal3 between the columns,
# over to the spine that joins the pair's gates (A:3) and the switch (B:0)
set y_vh $a_top
set x_vh [expr {$xb - 0.8}]
set spx(vh) $x_vh
set pins(vh) [list $y_vh]
# supplies and enable at the right, clear of the switch
set x_sup [expr {max($a_right, $b_right) + 0.8}]
set spx(vss) $x_sup
set spx(vdd) [expr {$x_sup + $P}]
set spx(en) [expr {$x_sup + 2 * $P}]
foreach n {vdd vss en ibn vout} { set porty($n) 0.16 }
# the caps' other plates: cz and vout of Cc at the right edge, ctop and cbot of Cb
# straight down to their spines
set spx(cz) [expr {$x_sup + 3 * $P}]
set spx(vout) [expr {$x_sup + 4 * $P}]
lassign [capm $cc 21 1] mx1 my1 mx2 my2
set pins(cz) [list [expr {$my2 - 2.0}]]
set pins(vout) [list [expr {$my2 - 4.0}]]
lassign [capm $cb 5] mx1 my1 mx2 my2
set spx(ctop) [expr {$mx1 + 1.0}]
set spx(cbot) [expr {$mx1 + 3.0}]
set pins(ctop) [list [expr {$my1 - 1.8}]]
set pins(cbot) [list [expr {$my1 - 1.0}]]

set bad [drop_stubs]
place_spines
paint_routes

# hold cap: tab and strap
lassign [capm $ch 35.2] mx1 my1 mx2 my2
set xt [expr {$mx2 - 3.0}]
rect m4 [expr {$xt - 0.3}] [expr {$y_vh - 0.3}] [expr {$xt + 0.3}] [expr {$my1 + 1.5}]
via3_at $xt $y_vh
rect m3 [expr {$xt - 0.3}] [expr {$y_vh - 0.3}] [expr {$x_vh + 0.3}] [expr {$y_vh + 0.3}]
via2_at $x_vh $y_vh
label_at vh metal4 $xt [expr {$y_vh + 0.5}]
# its bottom plate down to the grounded shield under vh
set i [lsearch -exact $tracks(A:3) =vss]
drop [expr {$mx1 + 10.0}] [track_y A:3 $i] [expr {$my1 + 0.2}]

# compensation cap: cz on a metal4 tab right, vout on metal3 right
lassign [capm $cc 21 1] mx1 my1 mx2 my2
set y [lindex $pins(cz) 0]
lassign $spine(cz) x
rect m4 [expr {$mx2 - 1.5}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
via3_at $x $y
via2_at $x $y
set y [lindex $pins(vout) 0]
lassign $spine(vout) x
rect m3 [expr {[lindex $cc 2] - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
via2_at $x $y

# bootstrap cap: ctop on a metal4 tab down, cbot on metal3 down
lassign [capm $cb 5] mx1 my1 mx2 my2
set y [lindex $pins(ctop) 0]
set x $spx(ctop)
rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$my1 + 1.0}]
via3_at $x $y
via2_at $x $y
set y [lindex $pins(cbot) 0]
set x $spx(cbot)
rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {[lindex $cb 1] + 0.3}]
via2_at $x $y

# ports at the edges: on metal2 at the bottom, smp and vin on metal3 at the right
set right [expr {max([lindex $cb 2], $spx(vout) + 0.13) + 0.5}]
set k 0
foreach n $ports {
    lassign $spine($n) x lo hi
    if {[info exists porty($n)]} {
        box [g [expr {$x - 0.13}]]um [g [expr {$porty($n) - 0.16}]]um [g [expr {$x + 0.13}]]um [g [expr {$porty($n) + 0.16}]]um
        label $n c metal2
    } else {
        via2_at $x $hi
        rect m3 $x [expr {$hi - 0.3}] $right [expr {$hi + 0.3}]
        box [g [expr {$right - 0.3}]]um [g [expr {$hi - 0.3}]]um [g $right]um [g [expr {$hi + 0.3}]]um
        label $n c metal3
    }
    port make [incr k]
}

finish_block $cell ", li clashes $bad"
quit -noprompt
