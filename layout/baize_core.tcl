source [file join [file dirname [info script]] rows.tcl]
set cell baize_core

mim baize_core_ch 35.2 35.2
mim baize_core_cc 21 21
mim baize_core_cb 5 5
load $cell -force
box 0 0 0 0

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

set prows {1 3}
place_rows {1 2 3 4} $prows
route
paint_tracks

# hold and compensation caps over nothing above the buffer, bootstrap cap
# left of the switch, bottom plates to spines on metal3, top plates by metal4 tabs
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

finish $cell $ports
quit -noprompt
