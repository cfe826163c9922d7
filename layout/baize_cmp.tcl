source [file join [file dirname [info script]] rows.tcl]
set cell baize_cmp

load $cell -force
box 0 0 0 0

# rows: tap KIND NET | ring KIND NET ... end | well NET ... end |
# dev NAME MODEL W L NF {S/D nets left to right} GATE | res NAME L BOTTOM TOP
# strobe gating, SR latch and output driver
set row(1) {
    {tap p vss}
    {dev MG2 nfet_01v8 0.84 0.15 1 {vss ng1} en}
    {dev MG1 nfet_01v8 0.84 0.15 1 {ng1 clkb} clk}
    {tap p vss}
    {dev ML1 nfet_01v8 0.84 0.15 1 {q na} onb}
    {dev ML2 nfet_01v8 0.84 0.15 1 {na vss} qb}
    {dev ML5 nfet_01v8 1.26 0.15 1 {qb nb1} opb}
    {dev ML6 nfet_01v8 1.26 0.15 1 {nb1 nb2} q}
    {dev ML7 nfet_01v8 1.26 0.15 1 {nb2 vss} en}
    {dev MON nfet_01v8 1 0.15 1 {vss out} qb}
    {tap p vss}
}
# offset so that no gate stub of row 1 meets a source or drain stub of row 2
set row(2) {
    {skip 0.75}
    {well vdd}
    {tap n vdd}
    {dev MG4 pfet_01v8_hvt 0.84 0.15 1 {vdd clkb} en}
    {dev MG3 pfet_01v8_hvt 0.84 0.15 1 {clkb vdd} clk}
    {tap n vdd}
    {dev ML3 pfet_01v8_hvt 0.84 0.15 1 {q vdd} onb}
    {dev ML4 pfet_01v8_hvt 0.84 0.15 1 {vdd q} qb}
    {dev ML8 pfet_01v8_hvt 0.84 0.15 1 {qb vdd} opb}
    {dev ML9 pfet_01v8_hvt 0.84 0.15 1 {vdd qb} q}
    {dev ML10 pfet_01v8_hvt 0.84 0.15 1 {qb vdd} en}
    {dev MOP pfet_01v8_hvt 2 0.15 1 {vdd out} qb}
    {tap n vdd}
    {end}
}
# latch nfets, resets and output inverters mirrored about the axis
# between M5 and M6, under the pair's axis
set row(3) {
    {skip 17.51}
    {tap p vss}
    {dev MI1N nfet_01v8 0.42 0.15 1 {opb vss} op}
    {dev MR3 nfet_01v8 0.5 0.15 1 {xp vss} clkb}
    {dev MR1 nfet_01v8 0.5 0.15 1 {op vss} clkb}
    {dev M5 nfet_01v8 1 0.15 1 {op vss} on}
    {dev M6 nfet_01v8 1 0.15 1 {vss on} op}
    {dev MR2 nfet_01v8 0.5 0.15 1 {vss on} clkb}
    {dev MR4 nfet_01v8 0.5 0.15 1 {vss xn} clkb}
    {dev MI2N nfet_01v8 0.42 0.15 1 {vss onb} on}
    {tap p vss}
}
# tail at the left end, then the input pair as ABBA between dummies, each
# unit's drain facing the other side's, with the latch pfets and the
# inverters' pfets outside it, mirrored about the same axis
set row(4) {
    {well vdd}
    {tap n vdd}
    {dev MTL pfet_01v8 0.42 8 1 {vdd ts} vss}
    {dev MT pfet_01v8 0.5 0.15 1 {ts tail} clkb}
    {tap n vdd}
    {dev MI1P pfet_01v8_hvt 0.84 0.15 1 {opb vdd} op}
    {dev M3 pfet_01v8 1 0.15 1 {op xp} on}
    {dev MD3 pfet_01v8 2 0.5 1 {vdd vdd} vdd}
    {dev M1a pfet_01v8 2 0.5 1 {tail xp} inp}
    {dev M2a pfet_01v8 2 0.5 1 {xn tail} inn}
    {dev M2b pfet_01v8 2 0.5 1 {tail xn} inn}
    {dev M1b pfet_01v8 2 0.5 1 {xp tail} inp}
    {dev MD4 pfet_01v8 2 0.5 1 {vdd vdd} vdd}
    {dev M4 pfet_01v8 1 0.15 1 {xn on} op}
    {dev MI2P pfet_01v8_hvt 0.84 0.15 1 {vdd onb} on}
    {tap n vdd}
    {end}
}

# channels, bottom up: tracks for the gates of the row below, tracks both
# rows reach, tracks for the sources and drains of the row above
# each side of the latch has the same neighbours, and its stubs add up to the
# same length over the channels as its mirror's; a grounded shield keeps the
# strobe off the latch's tracks and the inputs
set chan(0) {{} {} {clkb ng1 vss q na qb nb1 nb2 out}}
set chan(1) {{clk en onb opb} {q qb} {clkb out vdd}}
set chan(2) {{clk en qb q} {opb onb} {=vss xp op on xn vss}}
set chan(3) {{clkb =vss} {on =vss op} {=vss xn xp =vss tail ts vdd opb onb}}
set chan(4) {{clkb =vss vdd vss =vss op =vss on =vss inp inn =vss} {} {}}

# metal4 spines: the latch's beside its rows in mirror order, because a spine
# couples to its neighbours over its whole length; the logic's and the supplies after
set spine_groups {
    {3 4} {1 2 3 4} {inp inn opb xp op on xn onb}
    {1 2 3 4} {0 1 2 3 4} {clkb clk en q qb out vdd vss}
}
set ports {vdd vss en clk inp inn out}

set prows {1 3}
place_rows {1 2 3 4} $prows
route

# each side's track as long as its mirror's, from the leftmost stub of
# either to the farther spine of the two
foreach {a b} {xp xn op on opb onb} {
    foreach key [array names span "*,$a,*"] {
        set c [lindex [split $key ,] 0]
        set other [lsearch -inline [array names span "$c,$b,*"] *]
        if {$other eq ""} continue
        set ends [concat [lrange $span($key) 0 1] [lrange $span($other) 0 1] \
                      [serving $a $c] [serving $b $c]]
        set lo [tcl::mathfunc::min {*}$ends]
        set hi [tcl::mathfunc::max {*}$ends]
        set span($key) [list $lo $hi [lindex $span($key) 2]]
        set span($other) [list $lo $hi [lindex $span($other) 2]]
    }
}
paint_tracks

finish $cell $ports
quit -noprompt
