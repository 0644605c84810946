proc device {generator name x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent $x $y
    select cell ${def}_0
    identify $name
    select clear
}

proc metal {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Magic keeps one type a tile, so the vias of a stack are staggered. The
# kit's via procedures read the box in internal units.
proc stack {x y top} {
    set vias {via1_draw via2_draw via3_draw via4_draw}
    for {set index 1} {$index < $top} {incr index} {
        set cx [expr {$x + 0.5 * ($index - 1)}]
        box [expr {$cx - 0.11}] [expr {$y - 0.11}] [expr {$cx + 0.11}] [expr {$y + 0.11}]
        units internal
        sg13g2::[lindex $vias [expr {$index - 1}]]
        units microns
    }
    box [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.5 * ($top - 2) + 0.4}] [expr {$y + 0.4}]
    foreach layer {m1 m2 m3 m4 m5} index {1 2 3 4 5} {
        if {$index <= $top} { paint $layer }
    }
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

load tgref
units microns
set gate {nf 1 viasrc 0 viadrn 0 viagate 0 polycov 50}

# NMOS ROW
# The dummy shares the HOLD contact column with the switch at x = 0.
device sg13_hv_nmos mnd -1.72 0 w 0.15 l 3 {*}$gate
device sg13_hv_nmos mn 1.69 0 w 0.3 l 3 {*}$gate

# PMOS ROW
set yp 2.6
device sg13_hv_pmos mp -2.22 $yp w 0.15 l 4 {*}$gate
device sg13_hv_pmos mpd 1.22 $yp w 0.15 l 2 {*}$gate

# GATES
metal m1 -2.0 0.2 -1.6 [expr {$yp - 0.2}]
metal m1 1.1 0.2 1.5 [expr {$yp - 0.2}]

# HOLD
metal m1 -0.15 -1.3 0.15 [expr {$yp + 1.3}]
metal m1 -3.59 -1.3 0.15 -1.0
metal m1 -3.59 -1.3 -3.29 0.105
metal m1 -0.15 [expr {$yp + 1.0}] 5.4 [expr {$yp + 1.3}]
metal m1 2.29 $yp 2.59 [expr {$yp + 1.3}]

# WIN
metal m1 -5.6 -2.3 3.53 -2.0
metal m1 3.23 -2.3 3.53 0.105
metal m1 -5.6 -2.3 -5.3 [expr {$yp + 0.15}]
metal m1 -5.6 [expr {$yp - 0.15}] -4.29 [expr {$yp + 0.15}]

# WELL TAP, VDD
box -4.6 [expr {$yp + 2.3}] 2.6 [expr {$yp + 2.46}]
paint hvnsc
box grow c 0.07
paint hvnsd
box grow e 0.05
box grow w 0.05
paint m1
metal nwell -5.4 [expr {$yp - 0.77}] 3.4 [expr {$yp + 3.3}]

# SUBSTRATE TIE, VSS
box -4.6 -3.4 3.6 -3.24
sg13g2::hvsubconn_draw
metal m1 -7.5 -3.45 -4.6 -3.19
metal m1 -7.5 -3.45 -7.0 [expr {$yp + 4.2}]

# HOLD CAPACITOR
# The top plate (TopMetal1) is HOLD and comes first in the schematic. Metal5
# is the bottom plate on VSS.
set side 52.79
set capx [expr {-8.0 + $side / 2}]
set capy [expr {$yp + 5.0 + $side / 2}]
device cap_cmim xch $capx $capy w 51.59 l 51.59 wmax 0 lmax 0
stack -7.25 [expr {$yp + 4.0}] 5
metal m5 -7.65 [expr {$yp + 3.6}] -6.85 [expr {$yp + 5.5}]
stack 5.0 [expr {$yp + 1.15}] 5
box 4.68 [expr {$yp + 0.83}] 5.32 [expr {$yp + 1.47}]
units internal
sg13g2::via5_draw
units microns
metal m6 4.18 [expr {$yp + 0.4}] 5.82 [expr {$yp + 8.0}]

# PORTS
pin VDD m1 -1.0 [expr {$yp + 2.38}]
pin VSS m1 -1.0 -3.32
pin WIN m1 -1.0 -2.15
pin HOLD m1 4.0 [expr {$yp + 1.15}]
pin P3 m1 1.3 1.3
pin P3B m1 -1.8 1.3

select top cell
gds write tgref.gds
quit -noprompt
