# Places a generated transistor by the centre of its channel. With the gate
# contact on one side only, the cell's box is not centred on the channel.
proc fet {model name cx cy w l contact} {
    box 0 0 0 0
    if {$contact eq "bottom"} {
        magic::gencell sg13g2::$model $name w $w l $l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    } else {
        magic::gencell sg13g2::$model $name w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {[string match *nmos $model]} {
        set dy [expr {$y2 - $y1 - 0.18 - $w / 2.0}]
    } else {
        set dy 0.77
    }
    move to [format %.3f [expr {$cx - ($x2 - $x1) / 2.0}]] [format %.3f [expr {$cy - $dy}]]
    select clear
}

proc cap {name x y size} {
    box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 75 lmax 75
    select clear
}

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

# Vias from metal1 up to the given metal, with pads on the metals between
# for their minimum area.
proc stack {x y top} {
    for {set number 1} {$number < $top} {incr number} {
        via $x $y $number
        if {$number > 1} {
            metal m$number [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Metal1 from the contact column at x in the row at y to the bus at bus,
# with a via1 onto the bus unless told otherwise. It is as wide as the via's
# pad.
proc drop {x y bus {via 1}} {
    metal m1 [expr {$x - 0.155}] [expr {min($y, $bus - 0.11)}] [expr {$x + 0.155}] [expr {max($y, $bus + 0.11)}]
    if {$via} { via $x $bus 1 }
}

# Contact box of a thick-oxide tap; the diffusion grows 0.07 around it. The
# kit's hvsubconn_draw grows the metal from the diffusion, which crowds the
# contact column next to the N2 tub's tap.
proc tap {kind x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint hv${kind}sc
    box grow c 0.07
    paint hv${kind}sd
    box $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        box grow e 0.05
        box grow w 0.05
    } else {
        box grow n 0.05
        box grow s 0.05
    }
    paint m1
}

# Isolated tub: nBuLay of w x h with its NWell ring flush with the outline,
# 0.62 wide on three sides and reaching down to inner at the top, where the
# PMOS devices and the ring tap sit.
proc tub {x y w h inner} {
    metal dnwell $x $y [expr {$x + $w}] [expr {$y + $h}]
    metal nwell $x $y [expr {$x + $w}] [expr {$y + 0.62}]
    metal nwell $x $y [expr {$x + 0.62}] [expr {$y + $h}]
    metal nwell [expr {$x + $w - 0.62}] $y [expr {$x + $w}] [expr {$y + $h}]
    metal nwell $x [expr {$y + $inner}] [expr {$x + $w}] [expr {$y + $h}]
    metal pwell [expr {$x + 0.62}] [expr {$y + 0.62}] [expr {$x + $w - 0.62}] [expr {$y + $inner}]
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
}

load sw3
units microns
drc off

# FLOORPLAN
# Both tubs start at y0, 3.2 um apart (NBL.c). Switch, dummy and tap rows sit
# 1.24 um inside the nBuLay (nmosi.b); the PMOS rows are in the top ring.
set y0 6.0
set x1 9.0
set w1 6.57
set h1 4.0
set x2 [expr {$x1 + $w1 + 3.2}]
set w2 12.17
set h2 3.7
set yn1 [expr {$y0 + 1.54}]
set yp1 [expr {$y0 + 3.23}]
set yn2 [expr {$y0 + 1.39}]
set yp2 [expr {$y0 + 2.93}]
set low [expr {$y0 + 2.0}]
set high [expr {$y0 + 2.6}]
set top 10.5
set bus [dict create P1 5.75 P1B 5.2 P2 4.65 P2B 4.1 P3 3.55 P3B 3.0 PG 2.45 PGB 1.9]

# CAPACITORS
# Bottom plates on VSS, top plates reached from below through a TopMetal1 tab.
# A grounded TopMetal1 strip stands between the plates of C0 on N2 and CH;
# without it they couple by 1.8 fF, and HOLD follows the sag of N2.
cap xc01 0 0 22.31
cap xc02 24.51 0 28.81
cap xch 57.84 0 36.46
metal m5 23.4 2.0 24.7 8.0
metal m5 54.4 0.0 57.96 30.01
metal m6 55.36 0.8 57.0 29.62
via 56.18 15.0 5 0.31

# STAGE 1
fet sg13_hv_nmos xmn1 7.3 $yn1 0.6 0.45 bottom
fet sg13_hv_pmos xmp1 5.36 $yp1 0.15 0.9 top
metal nwell 3.2 [expr {$y0 + 2.46}] 6.8 [expr {$y0 + 4.0}]
tap n 3.92 [expr {$yp1 - 0.08}] 4.22 [expr {$yp1 + 0.08}]
metal m1 3.97 $yp1 4.17 10.8
pin VDD m1 3.97 10.4 4.17 10.8
tap p 2.0 [expr {$yn1 - 0.17}] 2.3 [expr {$yn1 + 0.17}]
metal m1 1.85 6.7 2.45 $yn1
stack 2.15 7.0 5
pin VSS m1 1.85 6.7 2.45 6.9

# WIN
metal m1 4.535 7.32 4.845 $yp1
via 4.69 7.42 1
via 6.885 7.42 1
metal m2 4.5 7.32 7.035 7.52
pin WIN m2 4.5 7.32 5.0 7.52

# N1 TUB
# Stage 2 with the stage 1 dummies and SG1. The stage 2 NMOS keeps its own
# diffusion, because its wide contact would crowd the gate contact beside it.
# SG1's PMOS ends the PMOS row as long as the ring allows.
tub $x1 $y0 $w1 $h1 2.46
tap p [expr {$x1 + 1.31}] [expr {$yn1 - 0.17}] [expr {$x1 + 1.61}] [expr {$yn1 + 0.17}]
fet sg13_hv_nmos xmn1d [expr {$x1 + 2.505}] $yn1 0.3 0.45 bottom
fet sg13_hv_nmos xmng1 [expr {$x1 + 3.335}] $yn1 0.3 0.45 bottom
fet sg13_hv_nmos xmn2 [expr {$x1 + 4.765}] $yn1 0.6 0.45 bottom
tap n [expr {$x1 + 0.69}] [expr {$yp1 - 0.08}] [expr {$x1 + 0.99}] [expr {$yp1 + 0.08}]
fet sg13_hv_pmos xmp1d [expr {$x1 + 1.905}] $yp1 0.15 0.45 top
fet sg13_hv_pmos xmp2 [expr {$x1 + 2.99}] $yp1 0.3 0.9 top
fet sg13_hv_pmos xmpg1 [expr {$x1 + 4.7}] $yp1 0.15 1.7 top

# N2 TUB
# SG2, stage 3 and the stage 2 dummies, each row as one diffusion. SG2 ends
# each row on the side away from HOLD, and the HOLD contact of each stage 3
# switch is its dummy's too.
tub $x2 $y0 $w2 $h2 2.16
tap p [expr {$x2 + 1.31}] [expr {$yn2 - 0.08}] [expr {$x2 + 1.87}] [expr {$yn2 + 0.08}]
fet sg13_hv_nmos xmng2 [expr {$x2 + 2.715}] $yn2 0.3 0.45 bottom
fet sg13_hv_nmos xmn2d [expr {$x2 + 3.545}] $yn2 0.3 0.45 bottom
fet sg13_hv_nmos xmn3 [expr {$x2 + 5.65}] $yn2 0.3 3 bottom
fet sg13_hv_nmos xmn3d [expr {$x2 + 9.06}] $yn2 0.15 3 bottom
tap n [expr {$x2 + 0.69}] [expr {$yp2 - 0.08}] [expr {$x2 + 0.99}] [expr {$yp2 + 0.08}]
fet sg13_hv_pmos xmpg2 [expr {$x2 + 2.33}] $yp2 0.15 1.28 top
fet sg13_hv_pmos xmp2d [expr {$x2 + 3.605}] $yp2 0.3 0.45 top
fet sg13_hv_pmos xmp3 [expr {$x2 + 6.24}] $yp2 0.15 4 top
fet sg13_hv_pmos xmp3d [expr {$x2 + 9.68}] $yp2 0.15 2 top

# N1
metal m2 5.8 [expr {$low - 0.1}] [expr {$x1 + 5.92}] [expr {$low + 0.1}]
drop 6.03 $yp1 $low
drop 7.715 $yn1 $low
metal m1 [expr {$x1 + 0.64}] [expr {$low - 0.11}] [expr {$x1 + 1.04}] $yp1
via [expr {$x1 + 0.84}] $low 1
drop [expr {$x1 + 1.46}] $yn1 $low
drop [expr {$x1 + 1.46}] $yp1 $low 0
drop [expr {$x1 + 2.09}] $yn1 $low 0
drop [expr {$x1 + 2.35}] $yp1 $low 0
via [expr {$x1 + 2.22}] $low 1
drop [expr {$x1 + 2.92}] $yn1 $low
drop [expr {$x1 + 4.35}] $yn1 $low
drop [expr {$x1 + 5.77}] $yp1 $low
via 8.4 $low 2
metal m3 8.3 -2.5 8.5 $low
pin N1 m2 5.8 [expr {$low - 0.1}] 6.3 [expr {$low + 0.1}]

# N2
# The bus steps down between the tubs, so that it stays clear of HOLD in the
# N2 tub, and leaves in metal3 under the tub for its tab under C02.
set step [expr {$x1 + $w1 + 1.5}]
metal m2 [expr {$x1 + 3.45}] [expr {$high - 0.1}] [expr {$step + 0.2}] [expr {$high + 0.1}]
metal m2 $step [expr {$low - 0.1}] [expr {$step + 0.2}] [expr {$high + 0.1}]
metal m2 $step [expr {$low - 0.1}] [expr {$x2 + 4.65}] [expr {$low + 0.1}]
metal m1 [expr {$x1 + 3.475}] $yn1 [expr {$x1 + 3.905}] $yp1
via [expr {$x1 + 3.69}] $high 1
drop [expr {$x1 + 5.18}] $yn1 $high
metal m1 [expr {$x2 + 0.64}] [expr {$low - 0.11}] [expr {$x2 + 1.04}] $yp2
via [expr {$x2 + 0.84}] $low 1
drop [expr {$x2 + 1.46}] $yn2 $low
metal m1 [expr {$x2 + 2.975}] $yn2 [expr {$x2 + 3.345}] $yp2
via [expr {$x2 + 3.16}] $low 1
metal m1 [expr {$x2 + 3.805}] $yn2 [expr {$x2 + 4.175}] $yp2
via [expr {$x2 + 3.99}] $low 1
via [expr {$x2 + 4.5}] $low 2
metal m3 [expr {$x2 + 4.4}] -2.6 [expr {$x2 + 4.6}] $low
metal m3 [expr {$x2 + 4.4}] -2.6 29.9 -2.4
pin N2 m2 [expr {$x1 + 3.5}] [expr {$high - 0.1}] [expr {$x1 + 4.0}] [expr {$high + 0.1}]

# VG
# SG2's PMOS reaches further left than its NMOS, so the two VG contacts meet in
# metal2. VG leaves the N2 tub in metal3 below the phase buses, far from HOLD.
metal m1 [expr {$x2 + 2.145}] $yn2 [expr {$x2 + 2.455}] [expr {$high + 0.11}]
via [expr {$x2 + 2.3}] $high 1
via [expr {$x2 + 1.47}] [expr {$yp2 - 0.17}] 1
metal m2 [expr {$x2 + 1.32}] [expr {$high - 0.15}] [expr {$x2 + 2.45}] [expr {$yp2 - 0.02}]
via [expr {$x2 + 1.8}] $high 2
metal m3 [expr {$x2 + 1.7}] 1.2 [expr {$x2 + 1.9}] $high
pin VG m3 [expr {$x2 + 1.7}] 1.2 [expr {$x2 + 1.9}] 1.6

# HOLD
# Magic gives a dummy whose drain is its source a single terminal, and
# ext2spice then sizes the other from the node's metal1. HOLD therefore
# leaves each contact in metal2 at once, so that the junction it gives the
# stage 3 dummies stays near the drawn one.
metal m2 [expr {$x2 + 7.235}] [expr {$high - 0.1}] 60.1 [expr {$high + 0.1}]
foreach dx {7.34 10.78} { via [expr {$x2 + $dx}] [expr {$yn2 + 0.17}] 1 }
foreach dx {8.46 10.9} { via [expr {$x2 + $dx}] [expr {$yp2 - 0.17}] 1 }
metal m2 [expr {$x2 + 7.235}] [expr {$yn2 + 0.02}] [expr {$x2 + 7.445}] [expr {$high + 0.1}]
metal m2 [expr {$x2 + 10.675}] [expr {$yn2 + 0.02}] [expr {$x2 + 11.005}] [expr {$yp2 - 0.02}]
via 60.0 $high 2
metal m3 59.9 -2.5 60.1 $high
pin HOLD m2 [expr {$x2 + 10.5}] [expr {$high - 0.1}] [expr {$x2 + 11.0}] [expr {$high + 0.1}]

# TOP PLATES
# Each node climbs to an M5 island under the tab, clear of the bottom plates.
foreach x {8.4 29.8 60.0} {
    via $x -2.5 3
    via $x -2.5 4
    metal m4 [expr {$x - 0.2}] -2.7 [expr {$x + 0.2}] -2.3
    metal m5 [expr {$x - 0.45}] -2.95 [expr {$x + 0.45}] -2.05
    via $x -2.5 5 0.31
    metal m6 [expr {$x - 1.0}] -3.3 [expr {$x + 1.0}] 1.5
}

# PHASES
# NMOS gates drop in metal1 to their bus, PMOS gates climb over the tub and
# come down in metal3.
set reach [expr {$x2 + 10.0}]
dict for {name y} $bus {
    metal m2 1.0 [expr {$y - 0.13}] $reach [expr {$y + 0.13}]
    pin $name m2 1.0 [expr {$y - 0.13}] 1.5 [expr {$y + 0.13}]
}
foreach {x pad name} [list 7.3 [expr {$yn1 - 0.52}] P1 \
        [expr {$x1 + 2.505}] [expr {$yn1 - 0.37}] P1B \
        [expr {$x1 + 3.335}] [expr {$yn1 - 0.37}] PG \
        [expr {$x1 + 4.765}] [expr {$yn1 - 0.52}] P2 \
        [expr {$x2 + 2.715}] [expr {$yn2 - 0.37}] PG \
        [expr {$x2 + 3.545}] [expr {$yn2 - 0.37}] P2B \
        [expr {$x2 + 5.65}] [expr {$yn2 - 0.37}] P3 \
        [expr {$x2 + 9.06}] [expr {$yn2 - 0.305}] P3B] {
    set y [dict get $bus $name]
    metal m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] $pad
    via $x $y 1
}
foreach {x pad name} [list 5.36 [expr {$yp1 + 0.305}] P1B \
        [expr {$x1 + 1.905}] [expr {$yp1 + 0.305}] P1 \
        [expr {$x1 + 2.99}] [expr {$yp1 + 0.37}] P2B \
        [expr {$x1 + 4.7}] [expr {$yp1 + 0.305}] PGB \
        [expr {$x2 + 2.33}] [expr {$yp2 + 0.305}] PGB \
        [expr {$x2 + 3.605}] [expr {$yp2 + 0.37}] P2 \
        [expr {$x2 + 6.24}] [expr {$yp2 + 0.305}] P3B \
        [expr {$x2 + 9.68}] [expr {$yp2 + 0.305}] P3] {
    set y [dict get $bus $name]
    metal m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$top + 0.13}]
    stack $x $top 3
    metal m3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $top
    via $x $y 2
}

# The 0.15 um PMOS of SG1 and of the stage 1 dummy each raise the thick oxide
# around their contacts, and the two raised parts would leave a 0.42 um notch
# over stage 2's PMOS (TGO.e). A mask hint fills it.
property MASKHINTS_THKOX "[expr {$x1 + 1.0}] [expr {$yp1 + 0.4}] [expr {$x1 + 3.3}] [expr {$yp1 + 0.75}]"

select top cell
gds write sw3
quit -noprompt
