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

# A snake rppd of 0.5 um with its lower left corner at x y. Every resistor
# is an instance of the one generated cell, because a second generation with
# the same parameters draws into that cell again. An odd finger count puts
# the far end at the top right, where mend expects it.
proc resistor {name x y fingers length} {
    if {$fingers % 2 == 0} {
        error "resistor $name needs an odd finger count"
    }
    if {![info exists ::resistor]} {
        box 0 0 0 0
        magic::gencell sg13g2::rppd $name w 0.5 l $length nx $fingers snake 1 bar 0 guard 0
        set ::resistor [instance list celldef $name]
        select cell $name
        delete
    }
    load $::resistor
    select top cell
    lassign [box values] x1 y1
    load bias
    getcell $::resistor child 0 0 parent [expr {$x - $x1}] [expr {$y - $y1}]
    select cell ${::resistor}_0
    identify $name
    select clear
}

# The generator leaves the poly between the body and the contact of the far
# end undrawn, and writes no EXTBlock, without which Magic reads no resistor
# body back from the GDS. Both are added once to the generated cell, after
# every instance of it is placed.
proc mend {} {
    load $::resistor
    select top cell
    lassign [box values] x1 y1 x2 y2
    box [expr {$x2 - 0.5}] [expr {$y2 - 0.43}] $x2 $y2
    paint poly
    property MASKHINTS_EXTBLOCK "[expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]"
    load bias
}

load bias
units microns
drc off

# FLOORPLAN
# From the bottom: the resistor band, the start-up and rail NMOS row (N2), the
# core NMOS row (N1), the PMOS mirror row (P1) and the PMOS rail and start-up
# row (P2). N1 and N2 face one channel of gate tracks, P1 and P2 another.
set yn2 6.0
set yn1 10.0
set yp1 17.2
set yp2 22.2

# N1: BETA MULTIPLIER CORE, K = 4 UNITS AROUND THE UNIT DEVICE
row 1.0 $yn1 -1 0.6 [list \
    [dummy nmos 2 4 VSS] \
    {xmn2a nmos 2 4 1 PB NB RS 0} \
    {xmn2b nmos 2 4 1 PB NB RS 0} \
    {xmn1 nmos 2 4 1 NB NB VSS 0} \
    {xmn2c nmos 2 4 1 RS NB PB 0} \
    {xmn2d nmos 2 4 1 RS NB PB 0} \
    [dummy nmos 2 4 VSS]]

# N2: START-UP SENSE AND KICK, PC SINK, NC REPLICA
# Single-finger devices of 0.45 um and 1 um take a via only at the row's centre.
row 1.0 $yn2 1 0.8 [list \
    {xms1 nmos 0.45 1 1 PB SU VSS 0} \
    {xms3 nmos 0.45 4 1 VSS NB SM 0} \
    {xms2 nmos 0.45 4 1 SM NB SU 0} \
    {xmn5 nmos 1 4 1 PC NB VSS 0} \
    {xmn4 nmos 0.45 30 1 VSS NC NX 0} \
    {xmn3 nmos 1 1 1 NX NC NC 0}]

# P1: MIRROR PAIR AND NC SOURCE
row 1.0 $yp1 1 0.6 [list \
    [dummy pmos 2 4 VDD] \
    {xmp1_1 pmos 2 4 1 PB PB VDD 0} \
    {xmp2_1 pmos 2 4 1 NB PB VDD 0} \
    {xmp2_2 pmos 2 4 1 VDD PB NB 0} \
    {xmp1_2 pmos 2 4 1 VDD PB PB 0} \
    [dummy pmos 2 4 VDD] \
    1.4 \
    {xmp3 pmos 2 4 1 NC PB VDD 0}]

# P2: PC REPLICA AND START-UP OFF DEVICE
row 39.0 $yp2 -1 0.8 [list \
    {xmp5 pmos 2 1 1 PC PC PX 0} \
    {xmp6 pmos 0.45 16 1 PX PC VDD 0} \
    {xms4 pmos 4 0.45 1 VDD VDD SU 0}]

# The far gate contact of the 0.45 um xms4 is short of the Metal1 area rule
# (M1.d), so its Metal1 is lengthened.
metal m1 59.32 24.34 59.73 24.7

# RESISTORS
# 25 fingers of 9.72 um with 24 bends, which Magic extracts as 254.92 um
# against the schematic's 255 um.
resistor xr1 1.0 -8.6 25 9.72
resistor xr2 27.0 -8.6 25 9.72
mend

# SUBSTRATE AND WELL TIES
tap p 0.5 54.0 4.0
tap p 0.5 38.5 12.3
tap n 0.5 61.5 14.8
tap n 0.5 61.5 25.3
metal nwell -0.5 13.9 63.0 26.2

# TRACKS
track VSS 4.0 -0.5 54.5
track VSS 12.3 -0.5 39.0
track VDD 14.8 -0.5 62.0
track VDD 25.3 -0.5 71.5

track PB 6.0 -0.2 1.5
track VSS 6.0 2.2 4.6
track SM 6.0 7.7 9.5
track SU 6.0 10.0 13.8
track PC 6.0 14.2 16.5
track VSS 6.0 18.6 20.4
track NX 6.0 50.1 51.9
track NC 6.0 52.6 54.5

track SU 7.7 1.3 11.3
track NC 7.7 34.0 54.5
track NB 8.3 5.0 42.5

track VSS 9.4 0.5 16.3
track NB 9.4 16.69 19.9
track VSS 9.4 20.4 38.0
track RS 10.0 6.0 32.4
track PB 10.6 0.3 32.4

track VDD 16.6 0.5 39.0
track PB 17.2 0.3 27.0
track NB 17.8 11.4 21.7
track NC 17.8 33.5 54.5
track PB 18.9 0.3 37.0

track PC 19.5 15.5 51.0
track VDD 19.5 57.0 61.0
track SU 20.1 10.5 63.0
track PC 22.2 37.0 39.45
track PX 22.2 40.2 41.95
track VDD 22.2 57.7 59.4
track SU 22.2 59.7 62.0

# Resistor ends: RS up to the core, RM below the band, the far end of xr2 to
# the substrate tie.
track RS 2.3 24.3 25.6
metal m2 1.1 -9.55 1.4 -8.3
metal m2 1.1 -9.55 27.4 -9.25
metal m2 27.1 -9.55 27.4 -8.3
metal m2 50.62 2.0 50.92 4.15

# RISERS
riser PB 0.6 6.0 18.9
riser VDD 2.8 14.8 25.3
riser VSS 4.3 4.0 12.3
riser SU 10.8 6.0 20.1
riser PC 15.8 6.0 19.5
riser NB 18.4 8.3 17.8
riser VSS 19.52 4.0 6.0
riser RS 25.2 2.3 10.0
riser VSS 35.0 4.0 12.3
riser PC 37.8 19.5 22.2
riser NC 54.0 6.0 17.8
riser VDD 58.5 14.8 25.3
riser SU 61.5 20.1 22.2

# START-UP CAPACITOR
# Metal5 bottom plate on VDD, TopMetal1 top plate on SU, which comes first in
# the schematic.
cap xcs 66.5 14.5 8
climb 62.6 20.1 5
metal m5 63.3 19.75 64.8 20.45
via 64.4 20.1 5 0.31
metal m6 63.7 19.2 71.0 21.0
climb 70.0 25.3 5
metal m5 70.6 23.5 71.4 25.6

# PORTS
pin VDD m3 2.8 20.0
pin VSS m3 4.3 8.0
pin NB m3 18.4 13.0
pin PB m3 0.6 13.0
pin NC m3 54.0 12.0
pin PC m3 15.8 13.0

foreach {name x y} {RS 25.2 5.0 SU 10.8 15.0} {
    pin $name m3 $x $y
}
foreach {name x y} {RM 14.0 -9.4 SM 8.5 6.0 NX 51.0 6.0 PX 41.0 22.2} {
    pin $name m2 $x $y
}

select top cell
gds write bias
quit -noprompt
