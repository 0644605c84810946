proc metal {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# One via, 1 for via1 up to 5 for TopVia1, centred on x y. The kit's via
# procedures read the box in internal units.
proc via {number x y {half 0.105}} {
    units internal
    box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sg13g2::via${number}_draw
    units microns
}

# A generated transistor with its channel centred on x y. With the gate
# contact on top only, the channel sits 0.095 um below the cell's origin.
proc device {model name x y w l nf} {
    box 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf $nf topc 1 botc 0 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent $x [expr {$y + 0.095}]
    select cell ${def}_0
    identify $name
    select clear
}

# TRACKS
# Every net runs on horizontal Metal2 tracks, one y for each net in a band,
# and the tracks of a net are joined by one vertical Metal3 riser. A track
# reaches from its leftmost to its rightmost via.
set reach [dict create]
set risers {}

proc reach {net y x} {
    global reach
    set key [list $net [format %.3f $y]]
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $key [list $x $x]
    }
}

# Track heights of a band, given as offsets from its centre.
proc band {y offsets} {
    set tracks [dict create]
    foreach {net offset} $offsets {
        dict set tracks $net [expr {$y + $offset}]
    }
    return $tracks
}

# A drain or source column onto its track, lengthened downward when the track
# lies below the device. Columns never grow upward, into the gate contact.
proc column {x y w net} {
    set track [dict get $::sd $net]
    set top [expr {$y + $w / 2.0 - 0.07}]
    set bottom [expr {$y - $w / 2.0 + 0.07}]
    if {$track > $top - 0.11} {
        error "track of $net at $track is above the column at $x $y"
    }
    if {$track < $bottom + 0.11} {
        metal m1 [expr {$x - 0.13}] [expr {$track - 0.11}] [expr {$x + 0.13}] $bottom
    }
    via 1 $x $track
    reach $net $track $x
}

proc gate {x y w net} {
    set track [dict get $::gates $net]
    metal m1 [expr {$x - 0.13}] [expr {$y + $w / 2.0 + 0.14}] [expr {$x + 0.13}] $track
    via 1 $x $track
    reach $net $track $x
}

# ROWS
# Devices of one size from left to right, 0.6 um between diffusions. Each
# piece is "name drain gate source"; a dummy names only its rail, to which
# its gate, source and drain are tied. One finger has its drain on the left;
# two fingers share the drain in the middle. Returns where the next row may
# start.
set dummies 0

proc row {model w l nf x y pieces} {
    set half [expr {$nf == 1 ? $l / 2.0 + 0.34 : $l + 0.53}]
    set pitch [expr {$nf == 1 ? $l / 2.0 + 0.19 : $l + 0.38}]
    set cx [expr {$x + $half}]
    while {[llength $pieces]} {
        if {[lindex $pieces 0] eq "dummy"} {
            set rail [lindex $pieces 1]
            set pieces [lrange $pieces 2 end]
            device $model dummy_[incr ::dummies] $cx $y $w $l 1
            # The tie reaches down over the rail's via when that lies close,
            # which would otherwise leave a Metal1 notch.
            set edge [expr {$l / 2.0 + 0.32}]
            set low [expr {$y + $w / 2.0 - 0.35}]
            set track [dict get $::sd $rail]
            if {$track < $low && $track > $low - 0.35} { set low [expr {$track - 0.2}] }
            metal m1 [expr {$cx - $edge}] $low [expr {$cx + $edge}] [expr {$y + $w / 2.0 + 0.30}]
            column [expr {$cx - $l / 2.0 - 0.19}] $y $w $rail
            set step [expr {$l / 2.0 + 0.34}]
        } else {
            lassign $pieces name drain gatenet source
            set pieces [lrange $pieces 4 end]
            device $model $name $cx $y $w $l $nf
            if {$nf == 1} {
                column [expr {$cx - $pitch}] $y $w $drain
                column [expr {$cx + $pitch}] $y $w $source
            } else {
                column [expr {$cx - $pitch}] $y $w $source
                column $cx $y $w $drain
                column [expr {$cx + $pitch}] $y $w $source
            }
            gate $cx $y $w $gatenet
            set step $half
        }
        set next [expr {$cx + $step}]
        if {[llength $pieces]} {
            set nexthalf [expr {[lindex $pieces 0] eq "dummy" || $nf == 1 ? $l / 2.0 + 0.34 : $half}]
            set cx [expr {$next + 0.6 + $nexthalf}]
        }
    }
    return [expr {$next + 0.6}]
}

# Tap strip of a thick-oxide tie, kind n or p, with Metal1 up or down by
# offset to the vias on its rail's track.
proc tap {kind net x1 x2 y offset} {
    box $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    paint hv${kind}sc
    box grow c 0.07
    paint hv${kind}sd
    metal m1 [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x2 + 0.05}] [expr {$y + 0.08}]
    set track [expr {$y + $offset}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2} {set x [expr {$x + 6.0}]} {
        metal m1 [expr {$x - 0.155}] [expr {min($y, $track)}] [expr {$x + 0.155}] [expr {max($y, $track)}]
        via 1 $x $track
        reach $net $track $x
    }
}

# A net's Metal3 riser at x through every track of the net between low and
# high, with a via2 on each, and on to the heights in extend.
proc riser {net x {low -1e9} {high 1e9} {extend {}}} {
    global risers
    set ys {}
    dict for {key span} $::reach {
        lassign $key name y
        if {$name eq $net && $y >= $low && $y <= $high} { lappend ys $y }
    }
    if {[llength $ys] == 0} { error "no track of $net for its riser" }
    foreach y $ys {
        ::reach $net $y $x
        via 2 $x $y
    }
    set bottom [tcl::mathfunc::min {*}$ys {*}$extend]
    set top [tcl::mathfunc::max {*}$ys {*}$extend]
    metal m3 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
    lappend risers [list $net $x $bottom $top]
}

# Draws every track, after checking that no two nets' tracks or risers come
# closer than one pitch.
proc tracks {} {
    global reach risers
    set keys [dict keys $reach]
    foreach first $keys {
        lassign $first net y
        lassign [dict get $reach $first] low high
        foreach second $keys {
            lassign $second other y2
            lassign [dict get $reach $second] low2 high2
            if {$net ne $other && abs($y - $y2) < 0.55 && $low2 < $high + 0.9 && $low < $high2 + 0.9} {
                error "tracks of $net and $other meet near y = $y"
            }
        }
        set half [expr {$net in {gate_p gate_n} ? 0.1 : 0.15}]
        metal m2 [expr {$low - 0.3}] [expr {$y - $half}] [expr {$high + 0.3}] [expr {$y + $half}]
    }
    foreach first $risers {
        lassign $first net x bottom top
        foreach second $risers {
            lassign $second other x2 bottom2 top2
            if {$net ne $other && abs($x - $x2) < 0.55 && $bottom2 < $top + 0.6 && $bottom < $top2 + 0.6} {
                error "risers of $net and $other meet near x = $x"
            }
        }
    }
}

proc pin {name layer x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

load wbuf
units microns
drc off

# FLOORPLAN
# PMOS bands on top in one NWell, NMOS bands below, each band's devices
# centred on its y. Tracks of drains and sources lie over or under the
# devices, gate tracks above them. The output devices and the class-AB
# control face each other across the well edge, with the risers of their
# inner nets beside them, and the other risers stand in a column at the
# right, before the compensation capacitors.
set yA1 95.5
set yA2 [expr {$yA1 - 13.6}]
set yC1 [expr {$yA2 - 14.2}]
set yC2 [expr {$yC1 - 11.6}]
set yD1 [expr {$yC2 - 9.5}]
set yD2 [expr {$yD1 - 7.2}]
set yE1 [expr {$yD2 - 11.4}]
set yH1 [expr {$yE1 - 6.2}]
set yH2 [expr {$yH1 - 5.2}]
set yE2 [expr {$yH2 - 5.0}]
set yF [expr {$yE2 - 6.4}]
set xout 10.0   ;# output rows
set xab 35.4    ;# class-AB rows

# SUMMING MIRROR, PMOS
# A 2 x 2 cross of 12/12 um halves, with the tail at one end.
set sd [band $yA1 {tail_p -2.4 VDD 0 top_l 2.4 top_r 4.8}]
set gates [band $yA1 {PB 6.6}]
set x [row sg13_hv_pmos 12 12 1 0 $yA1 {dummy VDD xmp5_1 top_l PB VDD xmp6_1 top_r PB VDD dummy VDD}]
row sg13_hv_pmos 6 4 1 $x $yA1 {xmtp tail_p PB VDD}
tap n VDD 0.3 57.5 [expr {$yA1 + 7.5}] 0.45

set sd [band $yA2 {VDD 0 top_l 2.4 top_r 4.8}]
set gates [band $yA2 {PB 6.6}]
row sg13_hv_pmos 12 12 1 0 $yA2 {dummy VDD xmp6_2 top_r PB VDD xmp5_2 top_l PB VDD dummy VDD}
tap n VDD 0.3 57.5 [expr {$yA2 - 6.9}] 0.45

# INPUT PAIR, PMOS
# A 2 x 2 cross of two-finger halves.
set sd [band $yC1 {tail_p 4.2 bot_r 3.0 bot_l 1.8 VDD 1.2}]
set gates [band $yC1 {IN 5.6 FB 6.2}]
set x [row sg13_hv_pmos 10 4 1 0 $yC1 {dummy VDD}]
set x [row sg13_hv_pmos 10 4 2 $x $yC1 {xmp1_1 bot_r IN tail_p xmp2_1 bot_l FB tail_p}]
row sg13_hv_pmos 10 4 1 $x $yC1 {dummy VDD}

set sd [band $yC2 {tail_p 4.2 bot_r 3.0 bot_l 1.8 VDD 1.2}]
set gates [band $yC2 {IN 5.6 FB 6.2}]
set x [row sg13_hv_pmos 10 4 1 0 $yC2 {dummy VDD}]
set x [row sg13_hv_pmos 10 4 2 $x $yC2 {xmp2_2 bot_l FB tail_p xmp1_2 bot_r IN tail_p}]
row sg13_hv_pmos 10 4 1 $x $yC2 {dummy VDD}
tap n VDD 0.3 57.5 [expr {$yC2 - 5.8}] -0.45

# CURRENT LIMIT, PMOS
# Each bias replica is a third of its partner, so each such row is AABAABAA
# in equal pieces. The class-AB bias source ends the row.
set sd [band $yD1 {VDD 1.2 lim_p 0 lim_sp -1.2 ab_n -1.8}]
set gates [band $yD1 {PB 2.6}]
set x [row sg13_hv_pmos 4 4 1 0 $yD1 {dummy VDD xmlp_1 lim_p PB VDD xmlp_2 lim_p PB VDD
    xmsp0_1 lim_sp PB VDD xmlp_3 lim_p PB VDD xmlp_4 lim_p PB VDD xmsp0_2 lim_sp PB VDD
    xmlp_5 lim_p PB VDD xmlp_6 lim_p PB VDD dummy VDD}]
row sg13_hv_pmos 4 4 1 $x $yD1 {xmsn ab_n PB VDD}

# OUTPUT STAGE AND CLASS-AB CONTROL, PMOS
# The class-AB device, its copy in the mirror branch and its bias replica
# are in halves centred on each other, the cascodes beside them. Nets of the
# output row alone share track heights with those of the class-AB rows, and
# the output gates keep a track of space from the mirror branch.
set sd [band $yD2 {OUT 2.4 top_l 2.4 top_r 3.3 VDD 1.5 gate_p 0.6 stack_p -0.3 lim_p -1.2
    gate_n -1.2 lim_sp -2.1 mid_top -2.1 mid_bot -2.7 ab_p -3.3}]
set gates [band $yD2 {ab_p 2.9 gate_p 3.6 stack_p 4.8 PC 4.8}]
set x [row sg13_hv_pmos 6 1 1 $xout $yD2 {dummy VDD xmpo_1 OUT gate_p lim_p xmpo_2 OUT gate_p lim_p
    xmsp1_1 stack_p stack_p lim_sp xmpo_3 OUT gate_p lim_p xmpo_4 OUT gate_p lim_p
    xmsp1_2 stack_p stack_p lim_sp xmpo_5 OUT gate_p lim_p xmpo_6 OUT gate_p lim_p dummy VDD}]
set x [row sg13_hv_pmos 4 1 1 $xab $yD2 {dummy VDD xmpf_1 mid_bot ab_p mid_top
    xmpa_1 gate_n ab_p gate_p xmsp2_1 ab_p ab_p stack_p xmsp2_2 ab_p ab_p stack_p
    xmpa_2 gate_n ab_p gate_p xmpf_2 mid_bot ab_p mid_top dummy VDD}]
row sg13_hv_pmos 8 1 1 [expr {$x + 0.2}] $yD2 {xmp7 mid_top PC top_l xmp8 gate_p PC top_r}
tap n VDD 0.3 57.5 [expr {$yD2 - 5.0}] 0.45

# WELL
set well [expr {$yD2 - 6.0}]
metal nwell -1.0 $well 58.6 [expr {$yA1 + 8.5}]

# OUTPUT STAGE AND CLASS-AB CONTROL, NMOS
tap p VSS 0.3 68.0 [expr {$yD2 - 8.1}] 0.45

set sd [band $yE1 {bot_r 1.8 bot_l 1.2 gate_p 0.6 OUT 0.6 VSS 0 gate_n -0.6 lim_n -0.6
    stack_n -1.2 ab_n -1.8 lim_sn -1.8 mid_top -2.4 ab_p -2.4 mid_bot -3.0}]
set gates [band $yE1 {gate_n 1.6 ab_n 1.6 NC 2.6 stack_n 2.8 NB 2.8}]
row sg13_hv_nmos 2 4 1 [expr {$xout - 5.48}] $yE1 {xmsp ab_p NB VSS}
row sg13_hv_nmos 2 1 1 $xout $yE1 {dummy VSS xmno_1 OUT gate_n lim_n
    xmno_2 OUT gate_n lim_n xmsn1_1 stack_n stack_n lim_sn xmno_3 OUT gate_n lim_n
    xmno_4 OUT gate_n lim_n xmsn1_2 stack_n stack_n lim_sn xmno_5 OUT gate_n lim_n
    xmno_6 OUT gate_n lim_n dummy VSS}
set x [row sg13_hv_nmos 2 1 1 $xab $yE1 {dummy VSS xmnf_1 mid_top ab_n mid_bot
    xmna_1 gate_p ab_n gate_n xmsn2_1 ab_n ab_n stack_n xmsn2_2 ab_n ab_n stack_n
    xmna_2 gate_p ab_n gate_n xmnf_2 mid_top ab_n mid_bot dummy VSS}]
row sg13_hv_nmos 4 1 1 [expr {$x + 0.2}] $yE1 {xmn11 mid_bot NC bot_l xmn12 gate_n NC bot_r}

# SUMMING MIRROR, NMOS
set sd [band $yH1 {bot_l 1.2 bot_r 0 VSS -1.2}]
set gates [band $yH1 {mid_bot 2.6}]
row sg13_hv_nmos 4 16 1 0 $yH1 {dummy VSS xmn9_1 bot_l mid_bot VSS xmn10_1 bot_r mid_bot VSS dummy VSS}

set sd [band $yH2 {bot_l 1.2 bot_r 0 VSS -1.2}]
set gates [band $yH2 {mid_bot 2.6}]
row sg13_hv_nmos 4 16 1 0 $yH2 {dummy VSS xmn10_2 bot_r mid_bot VSS xmn9_2 bot_l mid_bot VSS dummy VSS}
tap p VSS 0.3 68.0 [expr {$yH2 - 2.8}] 0.45

# CURRENT LIMIT, NMOS
set sd [band $yE2 {lim_n 0.6 lim_sn 0 VSS -0.6}]
set gates [band $yE2 {NB 1.6}]
row sg13_hv_nmos 2 4 1 0 $yE2 {dummy VSS xmln_1 lim_n NB VSS xmln_2 lim_n NB VSS
    xmsn0_1 lim_sn NB VSS xmln_3 lim_n NB VSS xmln_4 lim_n NB VSS xmsn0_2 lim_sn NB VSS
    xmln_5 lim_n NB VSS xmln_6 lim_n NB VSS dummy VSS}

# INPUT PAIR, NMOS
set sd [band $yF {top_l 2.4 top_r 1.2 tail_n 0 VSS -0.6}]
set gates [band $yF {IN 3.6 FB 4.2 NB 4.8}]
set x [row sg13_hv_nmos 6 4 1 0 $yF {dummy VSS}]
set x [row sg13_hv_nmos 6 4 2 $x $yF {xmn1_1 top_r IN tail_n xmn2_1 top_l FB tail_n
    xmn2_2 top_l FB tail_n xmn1_2 top_r IN tail_n}]
set x [row sg13_hv_nmos 6 4 1 $x $yF {dummy VSS}]
row sg13_hv_nmos 3 4 1 [expr {$x + 1.4}] $yF {xmtn tail_n NB VSS}
tap p VSS 0.3 68.0 [expr {$yF - 3.9}] 0.45

# COMPENSATION
# Both top plates are OUT and meet through a TopMetal1 bridge, reached from
# an M5 island between the bottom plates. Each bottom plate takes its node
# through an M5 tab on its left side.
set capx 69.5
set ccn 6.5
set ccp [expr {$ccn + 30.0}]
foreach {name y} [list xccn $ccn xccp $ccp] {
    box $capx $y $capx $y
    magic::gencell sg13g2::cap_cmim $name w 25.8 l 25.8
    select clear
}
set mid [expr {$capx + 13.5}]
set gap [expr {$ccp - 1.5}]
metal m6 [expr {$mid - 1.0}] [expr {$ccn + 26.0}] [expr {$mid + 1.0}] [expr {$ccp + 1.0}]
metal m5 [expr {$mid - 0.45}] [expr {$gap - 0.45}] [expr {$mid + 0.45}] [expr {$gap + 0.45}]
via 4 $mid $gap
via 5 $mid $gap 0.31
set plate(bot_r) [expr {$ccn + 13.5}]
set plate(top_r) [expr {$ccp + 13.5}]
foreach net {bot_r top_r} {
    set y $plate($net)
    metal m5 [expr {$capx - 1.2}] [expr {$y - 1.0}] [expr {$capx + 0.1}] [expr {$y + 1.0}]
    via 4 [expr {$capx - 0.6}] $y
}

# RISERS
# Nets of the output and class-AB rows rise beside their devices; risers of
# nets that never share a band share a column.
riser lim_p 21.0 $well 1e9
riser lim_n 21.0 -1e9 $well
riser lim_sp 22.2 $well 1e9
riser lim_sn 22.2 -1e9 $well
riser OUT 23.4 -1e9 1e9 $gap
riser stack_p 31.1
riser stack_n 31.1
riser gate_p 32.9
riser gate_n 34.4
riser ab_p 35.9
riser mid_top 44.0
riser mid_bot 45.2
riser ab_n 52.7
riser NB 7.2

riser VDD 59.0 $well 1e9
riser VSS 59.0 -1e9 $well
riser PB 59.6
riser tail_p 60.2
riser IN 60.8
riser FB 61.4
riser top_l 62.0
riser top_r 62.6 -1e9 1e9 $plate(top_r)
riser bot_l 63.2
riser bot_r 63.8 -1e9 1e9 $plate(bot_r)

# OUT and the bottom plates in Metal4 from their risers
foreach {x y far} [list 23.4 $gap $mid 62.6 $plate(top_r) [expr {$capx - 0.6}] \
        63.8 $plate(bot_r) [expr {$capx - 0.6}]] {
    via 3 $x $y
    metal m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$far + 0.15}] [expr {$y + 0.15}]
}
tracks

# PORTS
# Inner nets are labelled too, so that the extracted netlist keeps the
# schematic's names.
foreach riser $risers {
    lassign $riser net x bottom top
    pin $net m3 $x $top
}
dict for {key span} $reach {
    lassign $key net y
    if {$net in {PC NC}} { pin $net m2 [lindex $span 0] $y }
}
pin tail_n m2 [lindex [dict get $reach [list tail_n [format %.3f $yF]]] 0] $yF

# The thick oxide of every device and tap is one rectangle, which leaves no
# notch between neighbours.
property MASKHINTS_THKOX "-1.5 [expr {$yF - 4.8}] 69.0 [expr {$yA1 + 9.0}]"

select top cell
gds write wbuf
quit -noprompt
