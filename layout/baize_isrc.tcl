source [file join [file dirname [info script]] rows.tcl]
set cell baize_isrc

load $cell -force
box 0 0 0 0

# unit array, bottom row first, point-symmetric about its centre except that
# g0 (one unit) and its mirror, a base unit, share the centre pair
# F base, 0 to 4 trim group, H half, R reference branch, D dummy
set array {
    4F3R4F2FD1F4R3F4
    F4R3F4H02F4F3R4F
    F4R3F4F2FH4F3R4F
    4F3R4F1DF2F4R3F4
}
array set unit {
    F {MUfix_ ufix sfix} 0 {MUg0_ ug0 sg0} 1 {MUg1_ ug1 sg1} 2 {MUg2_ ug2 sg2}
    3 {MUg3_ ug3 sg3} 4 {MUg4_ ug4 sg4} R {MPR ra sr}
}
set half {{MUH1 uh1 shalf} {MUH2 uhalf uh1}}
set dummy {dev MDU pfet_01v8 1 4 1 {vdd vdd} vdd}

proc unit_row {pattern} {
    global unit half dummy count ndummy
    set items [list {well vdd} {tap n vdd} [lreplace $dummy 1 1 MDU[incr ndummy]]]
    foreach k [split $pattern ""] {
        switch $k {
            D { lappend items [lreplace $dummy 1 1 MDU[incr ndummy]] }
            H {
                lassign [lindex $half 0] name drain source
                set half [lrange $half 1 end]
                lappend items [list dev $name pfet_01v8 1 4 1 [list $drain $source] vpg]
            }
            default {
                lassign $unit($k) prefix drain source
                lappend items [list dev $prefix[incr count($k)] pfet_01v8 1 4 1 [list $drain $source] vpg]
            }
        }
    }
    lappend items [lreplace $dummy 1 1 MDU[incr ndummy]] {tap n vdd} {end}
}
proc dummy_row {} {
    global dummy ndummy
    set items [list {well vdd} {tap n vdd}]
    for {set i 0} {$i < 18} {incr i} { lappend items [lreplace $dummy 1 1 MDU[incr ndummy]] }
    lappend items {tap n vdd} {end}
}

# rows: tap KIND NET | well NET ... end | skip DX |
# dev NAME MODEL W L NF {S/D nets left to right} GATE
# nfet mirror (7 : 4 : 1) interleaved between dummies
set row(1) {
    {tap p vss}
    {dev MDN1 nfet_01v8 2 8 1 {vss vss} vss}
    {dev MND1 nfet_01v8 2 8 1 {ibn vss} ibn}
    {dev MNR1 nfet_01v8 2 8 1 {vpg vss} ibn}
    {dev MND2 nfet_01v8 2 8 1 {ibn vss} ibn}
    {dev MNR2 nfet_01v8 2 8 1 {vpg vss} ibn}
    {dev MND3 nfet_01v8 2 8 1 {ibn vss} ibn}
    {dev MND4 nfet_01v8 2 8 1 {ibn vss} ibn}
    {dev MNC nfet_01v8 2 8 1 {vcas vss} ibn}
    {dev MND5 nfet_01v8 2 8 1 {ibn vss} ibn}
    {dev MNR3 nfet_01v8 2 8 1 {vpg vss} ibn}
    {dev MND6 nfet_01v8 2 8 1 {ibn vss} ibn}
    {dev MNR4 nfet_01v8 2 8 1 {vpg vss} ibn}
    {dev MND7 nfet_01v8 2 8 1 {ibn vss} ibn}
    {dev MDN2 nfet_01v8 2 8 1 {vss vss} vss}
    {tap p vss}
    {dev MEN1 nfet_01v8 0.42 0.15 1 {ibn vss} enb}
    {tap p vss}
}
# kelvin switches at the left end, apart from the logic
set row(2) {
    {tap p vss}
    {dev MKEN nfet_01v8 1 0.15 1 {kel sense} sel}
    {dev MKRN nfet_01v8 1 0.15 1 {sense kref} selb}
    {tap p vss}
    {skip 2.0}
    {tap p vss}
    {dev MIt0N nfet_01v8 0.42 0.15 1 {t0b vss} t0}
    {dev MIt1N nfet_01v8 0.42 0.15 1 {t1b vss} t1}
    {dev MIt2N nfet_01v8 0.42 0.15 1 {t2b vss} t2}
    {dev MIt3N nfet_01v8 0.42 0.15 1 {t3b vss} t3}
    {dev MIt4N nfet_01v8 0.42 0.15 1 {t4b vss} t4}
    {dev MIhalfN nfet_01v8 0.42 0.15 1 {halfb vss} half}
    {dev MIselN nfet_01v8 0.42 0.15 1 {selb vss} sel}
    {dev MIenN nfet_01v8 0.42 0.15 1 {enb vss} en}
    {tap p vss}
    {dev MGR1 nfet_01v8 0.84 0.15 1 {gr ngr} chg}
    {dev MGR2 nfet_01v8 0.84 0.15 1 {ngr vss} selb}
    {dev MGE1 nfet_01v8 0.84 0.15 1 {ge nge} chg}
    {dev MGE2 nfet_01v8 0.84 0.15 1 {nge vss} sel}
    {tap p vss}
    {dev MDR nfet_01v8 1 0.15 1 {fref vss} dis}
    {dev MDE nfet_01v8 1 0.15 1 {fel vss} dis}
    {tap p vss}
}
# switches and steering in one well, the hvt logic pfets apart in a second
# the wide L = 0.15 switches are split into parallel devices, because a
# multi-finger one gets gate contacts on the body strip's side too
set row(3) {
    {well vdd}
    {tap n vdd}
    {dev MKEP pfet_01v8 2 0.15 1 {kel sense} selb}
    {dev MKRP pfet_01v8 2 0.15 1 {sense kref} sel}
    {tap n vdd}
    {end}
    {skip 2.0}
    {well vdd}
    {tap n vdd}
    {dev MIt0P pfet_01v8_hvt 0.84 0.15 1 {t0b vdd} t0}
    {dev MIt1P pfet_01v8_hvt 0.84 0.15 1 {t1b vdd} t1}
    {dev MIt2P pfet_01v8_hvt 0.84 0.15 1 {t2b vdd} t2}
    {dev MIt3P pfet_01v8_hvt 0.84 0.15 1 {t3b vdd} t3}
    {dev MIt4P pfet_01v8_hvt 0.84 0.15 1 {t4b vdd} t4}
    {dev MIhalfP pfet_01v8_hvt 0.84 0.15 1 {halfb vdd} half}
    {dev MIselP pfet_01v8_hvt 0.84 0.15 1 {selb vdd} sel}
    {dev MIenP pfet_01v8_hvt 0.84 0.15 1 {enb vdd} en}
    {dev MGR3 pfet_01v8_hvt 0.84 0.15 1 {gr vdd} chg}
    {dev MGR4 pfet_01v8_hvt 0.84 0.15 1 {gr vdd} selb}
    {dev MGE3 pfet_01v8_hvt 0.84 0.15 1 {ge vdd} chg}
    {dev MGE4 pfet_01v8_hvt 0.84 0.15 1 {ge vdd} sel}
    {dev MEP1 pfet_01v8_hvt 0.42 1 1 {vpg vdd} en}
    {dev MEP2 pfet_01v8_hvt 0.42 1 1 {vcas vdd} en}
    {tap n vdd}
    {end}
    {skip 2.0}
    {well vdd}
    {tap n vdd}
    {dev MSR pfet_01v8 2 0.15 1 {fref sum} gr}
    {dev MSE pfet_01v8 2 0.15 1 {fel sum} ge}
    {dev MSD pfet_01v8 2 0.15 1 {vss sum} chg}
    {tap n vdd}
    {dev MTR_1 pfet_01v8 4 0.15 1 {sr vdd} vss}
    {dev MTR_2 pfet_01v8 4 0.15 1 {sr vdd} vss}
    {dev MTfix_1 pfet_01v8 3.5 0.15 1 {sfix vdd} vss}
    {dev MTfix_2 pfet_01v8 3.5 0.15 1 {sfix vdd} vss}
    {dev MTfix_3 pfet_01v8 3.5 0.15 1 {sfix vdd} vss}
    {dev MTfix_4 pfet_01v8 3.5 0.15 1 {sfix vdd} vss}
    {dev MTfix_5 pfet_01v8 3.5 0.15 1 {sfix vdd} vss}
    {dev MTfix_6 pfet_01v8 3.5 0.15 1 {sfix vdd} vss}
    {dev MTg0 pfet_01v8 1 0.15 1 {sg0 vdd} t0b}
    {dev MTg1 pfet_01v8 2 0.15 1 {sg1 vdd} t1b}
    {dev MTg2 pfet_01v8 4 0.15 1 {sg2 vdd} t2b}
    {dev MTg3_1 pfet_01v8 4 0.15 1 {sg3 vdd} t3b}
    {dev MTg3_2 pfet_01v8 4 0.15 1 {sg3 vdd} t3b}
    {dev MTg4_1 pfet_01v8 4 0.15 1 {sg4 vdd} t4b}
    {dev MTg4_2 pfet_01v8 4 0.15 1 {sg4 vdd} t4b}
    {dev MTg4_3 pfet_01v8 4 0.15 1 {sg4 vdd} t4b}
    {dev MTg4_4 pfet_01v8 4 0.15 1 {sg4 vdd} t4b}
    {dev MThalf pfet_01v8 0.5 0.15 1 {shalf vdd} halfb}
    {tap n vdd}
    {end}
}
# cascodes in a row of their own under the array
set row(4) {
    {well vdd}
    {tap n vdd}
    {dev MPB pfet_01v8 0.42 10 1 {vcas vdd} vcas}
    {tap n vdd}
    {dev MPCR pfet_01v8 4 0.5 2 {ra vpg ra} vcas}
    {dev MCfix pfet_01v8 3 0.5 7 {ufix sum ufix sum ufix sum ufix sum} vcas}
    {dev MCg0 pfet_01v8 1 0.5 1 {ug0 sum} vcas}
    {dev MCg1 pfet_01v8 2 0.5 1 {ug1 sum} vcas}
    {dev MCg2 pfet_01v8 4 0.5 1 {ug2 sum} vcas}
    {dev MCg3 pfet_01v8 4 0.5 2 {ug3 sum ug3} vcas}
    {dev MCg4 pfet_01v8 4 0.5 4 {ug4 sum ug4 sum ug4} vcas}
    {dev MChalf pfet_01v8 0.5 0.5 1 {uhalf sum} vcas}
    {tap n vdd}
    {end}
}
set ndummy 0
set row(5) [dummy_row]
set r 5
foreach pattern $array { set row([incr r]) [unit_row $pattern] }
set row(10) [dummy_row]
set rows {1 2 3 4 5 6 7 8 9 10}

# channels: gates of the row below, tracks both reach, sources and drains
# of the row above
proc row_nets {r} {
    global row
    set gates {}
    set sd {}
    foreach item $row($r) {
        switch [lindex $item 0] {
            dev { lappend sd {*}[lindex $item 6]; lappend gates [lindex $item 7] }
            tap { lappend sd [lindex $item 2] }
        }
    }
    list [lsort -unique $gates] [lsort -unique $sd]
}
foreach r [concat 0 $rows] {
    set lower [expr {$r ? [lindex [row_nets $r] 0] : {}}]
    set upper [expr {[info exists row([expr {$r + 1}])] ? [lindex [row_nets [expr {$r + 1}]] 1] : {}}]
    set shared [lmap n $lower { if {$n in $upper} { set n } else continue }]
    set chan($r) [list [lmap n $lower { if {$n in $shared} continue; set n }] $shared \
                      [lmap n $upper { if {$n in $shared} continue; set n }]]
}

# the sense wires at the top edge of their channels between grounded
# shields, away from the steering and trim gates
foreach c {1 2} {
    lassign $chan($c) lower shared upper
    set upper [lmap n $upper { if {$n in {kref sense kel}} continue; set n }]
    set chan($c) [list $lower $shared [concat $upper {=vss kref sense kel =vss}]]
}

# one spine for every net that reaches more than one channel, and for every
# port; array nets nearest the rows
set ports {vdd vss en ibn t0 t1 t2 t3 t4 half chg dis sel fref fel kref kel sense}
foreach c [array names chan] {
    foreach n [concat {*}$chan($c)] { if {[string index $n 0] ne "="} { lappend seen($n) $c } }
}
set first {vpg ufix sfix ug0 sg0 ug1 sg1 ug2 sg2 ug3 sg3 ug4 sg4 uh1 uhalf shalf ra sr sum vcas}
set spined {}
foreach n [concat $first [lsort [array names seen]]] {
    if {$n in $spined} continue
    if {[llength [lsort -unique $seen($n)]] > 1 || $n in $ports} { lappend spined $n }
}
set spine_groups [list $rows [concat 0 $rows] $spined]

place_rows $rows {1 2}
route
paint_tracks

finish $cell $ports
quit -noprompt
