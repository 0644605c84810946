set columns {}
set gates {}
set tracks {}
set vias {}
set dummies 0

proc metal {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# One via, 1 for via1 up to 5 for TopVia1, centred on x y. The kit's via
# procedures read the box in internal units.
proc via {x y number {half 0.105}} {
    units internal
    box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sg13g2::via${number}_draw
    units microns
}

# DEVICES
# A piece is one generated device, centred on its channel, which holds because
# it has gate contacts at both ends. Its source and drain columns are Metal1
# 0.26 um wide and end 0.07 um inside the diffusion; the gate strip lies
# 0.14 um to 0.30 um beyond the diffusion. Only the strip on the row's channel
# side is used. A dummy has its columns and far gate strip tied in Metal1.
proc piece {spec x y side} {
    lassign $spec name model w l nf drain gate source stub
    box 0 0 0 0
    set options [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0]
    if {$nf > 1} { lappend options conn_gates 1 }
    magic::gencell sg13g2::sg13_hv_$model $name {*}$options
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3f [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3f [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear

    set pitch [expr {$l + 0.38}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        lappend ::columns [list [expr {$x + ($k - $nf / 2.0) * $pitch}] \
            [expr {$y - $w / 2.0 + 0.07}] [expr {$y + $w / 2.0 - 0.07}] $net]
    }
    if {[string match dummy_* $name]} {
        set near [expr {$y - $side * ($w / 2.0 - 0.6)}]
        set far [expr {$y - $side * ($w / 2.0 + 0.3)}]
        metal m1 [expr {$x - $nf * $pitch / 2.0 - 0.13}] [expr {min($near, $far)}] \
            [expr {$x + $nf * $pitch / 2.0 + 0.13}] [expr {max($near, $far)}]
    } else {
        lappend ::gates [list [expr {$x + $stub}] [expr {$y + $side * ($w / 2.0 + 0.14)}] $side $gate]
    }
}

proc dummy {model w l rail} {
    return [list dummy_[incr ::dummies] $model $w $l 1 $rail $rail $rail 0]
}

# Places pieces left to right from x with gap between their diffusions; a
# bare number in the list is extra space.
proc row {x y side gap specs} {
    foreach spec $specs {
        if {[llength $spec] == 1} {
            set x [expr {$x + $spec}]
            continue
        }
        lassign $spec name model w l nf
        set width [expr {$nf * ($l + 0.38) + 0.3}]
        piece $spec [expr {$x + $width / 2.0}] $y $side
        set x [expr {$x + $width + $gap}]
    }
}

# WIRING
# Metal2 tracks run along the rows, Metal3 risers across them. A track takes
# a via1 on every column of its net beneath it, and a Metal1 stub with a via1
# from every gate strip of its net that faces it within 6 um. A riser takes a
# via2 on every track of its net that it crosses.
proc track {net y x1 x2} {
    metal m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    lappend ::tracks [list $net $y $x1 $x2]
    foreach column $::columns {
        lassign $column x bottom top name
        if {$name eq $net && $x > $x1 && $x < $x2 && $y > $bottom + 0.15 && $y < $top - 0.15} {
            via $x $y 1
            lappend ::vias [list $x $y]
        }
    }
    foreach gate $::gates {
        lassign $gate x edge side name
        set reach [expr {($y - $edge) * $side}]
        if {$name eq $net && $x > $x1 && $x < $x2 && $reach > 0.4 && $reach < 6.0} {
            metal m1 [expr {$x - 0.155}] [expr {min($edge, $y - 0.11)}] [expr {$x + 0.155}] [expr {max($edge, $y + 0.11)}]
            via $x $y 1
            lappend ::vias [list $x $y]
        }
    }
}

proc riser {net x y1 y2} {
    metal m3 [expr {$x - 0.15}] [expr {$y1 - 0.16}] [expr {$x + 0.15}] [expr {$y2 + 0.16}]
    set count 0
    foreach track $::tracks {
        lassign $track name y left right
        if {$name ne $net || $y < $y1 - 0.01 || $y > $y2 + 0.01 || $x < $left || $x > $right} {
            continue
        }
        foreach spot $::vias {
            lassign $spot vx vy
            if {abs($vy - $y) < 0.01 && abs($vx - $x) < 0.45} {
                error "the via2 of $net at $x $y would land on a via1"
            }
        }
        via $x $y 2
        incr count
    }
    if {$count < 2} {
        error "the riser of $net at $x meets $count tracks"
    }
}

# Vias from a Metal2 track up to the given metal, each 0.5 um right of the one
# below, because Magic keeps one type a tile.
proc climb {x y top} {
    for {set number 2} {$number < $top} {incr number} {
        set step [expr {$x + 0.5 * ($number - 2)}]
        via $step $y $number
        if {$number > 2} {
            metal m$number [expr {$step - 0.7}] [expr {$y - 0.2}] [expr {$step + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Thick-oxide tap strip with Metal1 on its contacts and a via1 every 4 um.
proc tap {kind x1 x2 y} {
    box $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    paint hv${kind}sc
    box grow c 0.07
    paint hv${kind}sd
    box $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    box grow e 0.05
    box grow w 0.05
    paint m1
    for {set x [expr {$x1 + 0.3}]} {$x < $x2} {set x [expr {$x + 4.0}]} {
        via $x $y 1
    }
}

proc cap {name x y size} {
    box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 75 lmax 75
    select clear
}

proc pin {name layer x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

load rbuf
units microns
drc off

# FLOORPLAN
# NMOS rows at the bottom, the NWell above them. Each pair of rows faces a
# channel of gate tracks: N3 up, N2 and N1 down, PL up, PU and P1 down. The
# class-AB control pair sits across the well edge in N1 and PL, beside the
# output PMOS, so that gate_p and gate_n stay short.
set yn3 7.0
set yn2 20.6
set yn1 31.0
set ypl 44.7
set ypu 58.9
set yp1 82.8

# P1: SUMMING MIRROR, PMOS
# Dummies keep the width of the pieces but are 2 um long.
row 1.0 $yp1 -1 0.6 [list \
    [dummy pmos 32 2 VDD] \
    {xmp5_1 pmos 32 16 1 top_l PB VDD 0} \
    {xmp6_1 pmos 32 16 1 top_r PB VDD 0} \
    {xmp6_2 pmos 32 16 1 top_r PB VDD 0} \
    {xmp5_2 pmos 32 16 1 top_l PB VDD 0} \
    [dummy pmos 32 2 VDD]]

# PU: PMOS PAIR (UPPER HALF OF THE CROSS), TAIL, CASCODES, FLOATING SOURCE
row 1.0 $ypu -1 0.6 [list \
    [dummy pmos 10 4 VDD] \
    {xmp1_1 pmos 10 4 2 bot_r IN tail_p -2.19} \
    {xmp2_1 pmos 10 4 2 bot_l FB tail_p -2.19} \
    [dummy pmos 10 4 VDD] \
    1.4 \
    {xmtp pmos 6 4 2 tail_p PB VDD 0} \
    1.4 \
    [dummy pmos 8 1 VDD] \
    {xmp7_1 pmos 8 1 1 mid_top PC top_l 0} \
    {xmp8_1 pmos 8 1 1 gate_p PC top_r 0} \
    {xmp8_2 pmos 8 1 1 gate_p PC top_r 0} \
    {xmp7_2 pmos 8 1 1 mid_top PC top_l 0} \
    [dummy pmos 8 1 VDD] \
    1.4 \
    {xmpf pmos 8 1 2 mid_bot ab_p mid_top 0}]

# PL: PMOS PAIR (LOWER HALF), CLASS-AB BIAS SOURCE, OUTPUT PMOS WITH ITS
# STACK, CLASS-AB CONTROL PMOS WITH ITS REPLICA
row 1.0 $ypl 1 0.6 [list \
    [dummy pmos 10 4 VDD] \
    {xmp2_2 pmos 10 4 2 bot_l FB tail_p 2.19} \
    {xmp1_2 pmos 10 4 2 bot_r IN tail_p 2.19} \
    [dummy pmos 10 4 VDD] \
    1.4 \
    {xmsn pmos 4 4 1 ab_n PB VDD 0} \
    1.4 \
    [dummy pmos 9 1 VDD] \
    {xmpo_1 pmos 9 1 1 OUT gate_p VDD 0} \
    {xmpo_2 pmos 9 1 1 OUT gate_p VDD 0} \
    {xmsp1 pmos 9 1 1 stack_p stack_p VDD 0} \
    {xmpo_3 pmos 9 1 1 OUT gate_p VDD 0} \
    {xmpo_4 pmos 9 1 1 OUT gate_p VDD 0} \
    [dummy pmos 9 1 VDD] \
    1.4 \
    [dummy pmos 8 1 VDD] \
    {xmpa_1 pmos 8 1 1 gate_n ab_p gate_p 0} \
    {xmsp2 pmos 8 1 1 ab_p ab_p stack_p 0} \
    {xmpa_2 pmos 8 1 1 gate_n ab_p gate_p 0} \
    [dummy pmos 8 1 VDD]]

# N1: NMOS PAIR, TAIL, CLASS-AB CONTROL NMOS WITH ITS REPLICA
row 1.0 $yn1 -1 0.6 [list \
    [dummy nmos 6 4 VSS] \
    {xmn1_1 nmos 6 4 2 top_r IN tail_n 0} \
    {xmn2_1 nmos 6 4 2 top_l FB tail_n 0} \
    {xmn2_2 nmos 6 4 2 top_l FB tail_n 0} \
    {xmn1_2 nmos 6 4 2 top_r IN tail_n 0} \
    [dummy nmos 6 4 VSS] \
    1.4 \
    {xmtn nmos 6 4 1 tail_n NB VSS 0} \
    1.4 \
    [dummy nmos 4 1 VSS] \
    {xmna_1 nmos 4 1 1 gate_p ab_n gate_n 0} \
    {xmsn2 nmos 4 1 1 ab_n ab_n stack_n 0} \
    {xmna_2 nmos 4 1 1 gate_p ab_n gate_n 0} \
    [dummy nmos 4 1 VSS]]

# N2: SUMMING MIRROR, NMOS (UPPER HALF OF THE CROSS), CASCODES, FLOATING SOURCE
row 1.0 $yn2 -1 0.6 [list \
    [dummy nmos 10 2 VSS] \
    {xmn9_1 nmos 10 20 1 bot_l mid_bot VSS 0} \
    {xmn10_1 nmos 10 20 1 bot_r mid_bot VSS 0} \
    [dummy nmos 10 2 VSS] \
    1.4 \
    [dummy nmos 4 1 VSS] \
    {xmn11_1 nmos 4 1 1 mid_bot NC bot_l 0} \
    {xmn12_1 nmos 4 1 1 gate_n NC bot_r 0} \
    {xmn12_2 nmos 4 1 1 gate_n NC bot_r 0} \
    {xmn11_2 nmos 4 1 1 mid_bot NC bot_l 0} \
    [dummy nmos 4 1 VSS] \
    1.4 \
    {xmnf nmos 4 1 2 mid_top ab_n mid_bot 0}]

# N3: SUMMING MIRROR, NMOS (LOWER HALF), BIAS SINK, OUTPUT NMOS WITH ITS STACK
row 1.0 $yn3 1 0.6 [list \
    [dummy nmos 10 2 VSS] \
    {xmn10_2 nmos 10 20 1 bot_r mid_bot VSS 0} \
    {xmn9_2 nmos 10 20 1 bot_l mid_bot VSS 0} \
    [dummy nmos 10 2 VSS] \
    1.4 \
    {xmsp nmos 2 4 1 ab_p NB VSS 0} \
    1.4 \
    [dummy nmos 3 1 VSS] \
    {xmno_1 nmos 3 1 1 OUT gate_n VSS 0} \
    {xmno_2 nmos 3 1 1 OUT gate_n VSS 0} \
    {xmsn1 nmos 3 1 1 stack_n stack_n VSS 0} \
    {xmno_3 nmos 3 1 1 OUT gate_n VSS 0} \
    {xmno_4 nmos 3 1 1 OUT gate_n VSS 0} \
    [dummy nmos 3 1 VSS]]

# SUBSTRATE AND WELL TIES
tap p 1.0 80.0 0.5
tap p 1.0 81.0 35.6
tap n 1.0 76.0 38.1
tap n 1.0 76.0 65.1
tap n 1.0 76.0 100.1
metal nwell -0.2 37.2 77.5 101.0

# TRACKS
# Rails run to their risers at the left edge. From the bottom: N3, the N2-N3
# channel, N2, the N1-N2 channel, N1, the ties, PL, the P channel, PU, the
# PB track and P1. The two summing nodes of each side never run on
# neighbouring tracks, to keep their coupling down.
foreach y {0.5 7.0 20.9 31.0 35.6} { track VSS $y -2.5 81.5 }
foreach y {38.1 45.3 59.5 65.1 68.0 100.1} { track VDD $y -1.3 76.5 }

track bot_l 5.5 11.5 26.5
track ab_p 6.4 51.0 53.0
track stack_n 6.4 64.5 71.8
track OUT 7.6 60.0 84.0
track bot_r 7.9 4.0 18.0

track mid_bot 12.9 13.0 46.0
track NB 12.9 53.0 55.5
track gate_n 12.9 60.5 78.0
track stack_n 13.5 65.0 71.8
track ab_n 14.1 66.5 69.0
track NC 14.7 54.0 62.0

track bot_l 19.1 4.0 63.0
track mid_top 19.1 65.5 70.5
track gate_n 19.7 55.5 65.0
track mid_bot 20.3 40.0 69.0
track bot_r 21.5 14.0 87.8

track IN 26.5 7.0 40.2
track NB 26.5 52.5 57.2
track ab_n 26.5 59.5 67.5
track FB 27.1 19.5 30.6

track top_r 29.2 6.0 47.5
track stack_n 29.8 63.5 71.8
track ab_n 30.4 59.5 67.5
track tail_n 31.6 10.5 52.0
track gate_n 31.6 59.5 67.2
track gate_p 32.2 59.5 67.2
track top_l 32.8 15.5 42.3

track ab_p 42.3 51.5 62.0
track gate_n 42.9 58.0 65.0
track gate_p 43.5 59.5 65.2
track stack_p 44.1 45.5 63.0
track tail_p 44.7 10.0 29.0
track OUT 44.7 40.5 84.0
track bot_l 45.9 6.0 16.0
track ab_n 45.9 32.0 67.5
track bot_r 46.5 15.5 25.5

track IN 50.6 7.0 23.2
track gate_p 50.6 41.5 63.5
track FB 51.2 12.5 24.5
track stack_p 51.2 46.0 50.0
track PB 51.8 33.0 37.3
track PC 52.4 46.0 54.0
track ab_p 53.0 52.0 65.0

track top_r 56.5 42.5 52.2
track bot_l 57.1 11.5 25.3
track mid_bot 58.3 58.0 62.0
track gate_p 58.9 47.5 63.5
track tail_p 60.1 10.0 41.7
track mid_top 60.1 45.0 68.5
track bot_r 61.3 6.0 17.8
track top_l 61.3 41.5 54.5

track PB 65.9 12.0 65.0
track top_r 67.4 4.0 87.8
track top_l 68.6 4.0 57.0

# RISERS
# The inputs keep to the left, the output to the right.
riser VSS -2.2 0.5 35.6
riser VDD -1.0 38.1 100.1
riser IN 7.5 26.5 50.6
riser bot_l 12.0 5.5 57.1
riser bot_r 17.5 7.9 61.3
riser FB 24.0 27.1 51.2
riser tail_p 28.0 44.7 60.1
riser PB 33.5 51.8 65.9
riser top_l 42.0 32.8 68.6
riser mid_bot 45.0 12.9 20.3
riser top_r 47.0 29.2 67.4
riser stack_p 49.6 44.1 51.2
riser ab_p 52.3 6.4 53.0
riser NB 55.0 12.9 26.5
riser mid_bot 59.7 20.3 58.3
riser gate_p 63.0 32.2 58.9
riser gate_n 64.2 12.9 42.9
riser ab_n 66.9 14.1 45.9
riser mid_top 68.0 19.1 60.1
riser stack_n 71.3 6.4 29.8
riser OUT 83.5 7.6 44.7

# COMPENSATION
# Bottom plates on Metal5, top_r under xccp and bot_r under xccn, reached from
# their tracks. The top plates join OUT in TopMetal1 that fills the whole gap
# between them, because a narrower strip there breaks MIM.e and TM1.b.
cap xccn 86.0 10.5 27.1
cap xccp 86.0 41.0 27.1
climb 87.5 67.4 5
climb 87.5 21.5 5
via 83.5 38.0 3
metal m4 83.3 37.8 83.7 38.8
via 83.5 38.6 4
metal m5 83.05 38.3 83.95 40.1
via 83.5 39.6 5 0.31
metal m6 82.4 37.5 106.0 42.3

# PORTS
pin VDD m3 -1.0 80.0
pin VSS m3 -2.2 20.0
pin NB m3 55.0 23.0
pin PB m3 33.5 62.0
pin NC m2 58.0 14.7
pin PC m2 50.0 52.4
pin IN m3 7.5 38.0
pin FB m3 24.0 38.0
pin OUT m3 83.5 34.0

# Inner nets are labelled too, so that the extracted netlist keeps the
# schematic's names.
foreach {name x y} {tail_p 28.0 52.0 top_l 42.0 45.0 top_r 47.0 45.0 bot_l 12.0 30.0 \
        bot_r 17.5 30.0 mid_top 68.0 40.0 mid_bot 59.7 40.0 gate_p 63.0 40.0 \
        gate_n 64.2 40.0 ab_p 52.3 40.0 ab_n 66.9 40.0 stack_p 49.6 48.0 \
        stack_n 71.3 20.0} {
    pin $name m3 $x $y
}
pin tail_n m2 30.0 31.6

select top cell
gds write rbuf
quit -noprompt
