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
proc device {model name x y w l} {
    box 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf 1 topc 1 botc 0 conn_gates 1 \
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
# Nets run on horizontal Metal2 tracks and are joined by vertical Metal3
# risers. A track belongs to one slice of the strip, or to the buses that
# run between slices, and reaches from its leftmost to its rightmost via.
set reach [dict create]
set risers {}
set slice bus

proc reach {net y x {tag {}}} {
    global reach
    if {$tag eq ""} { set tag $::slice }
    set key [list $net [format %.3f $y] $tag]
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $key [list $x $x]
    }
}

proc band {y offsets} {
    set tracks [dict create]
    foreach {net offset} $offsets {
        dict set tracks $net [expr {$y + $offset}]
    }
    return $tracks
}

# A drain or source column onto its track, lengthened downward when the track
# lies below the device. Columns never grow upward, into the gate contact.
# Drain and source tracks of the rails are buses.
proc column {x y w net tracks} {
    set track [dict get $tracks $net]
    set top [expr {$y + $w / 2.0 - 0.07}]
    set bottom [expr {$y - $w / 2.0 + 0.07}]
    if {$track > $top - 0.11} {
        error "track of $net at $track is above the column at $x $y"
    }
    if {$track < $bottom + 0.11} {
        metal m1 [expr {$x - 0.13}] [expr {$track - 0.11}] [expr {$x + 0.13}] $bottom
    }
    via 1 $x $track
    reach $net $track $x [expr {$net in {VDD VSS} ? "bus" : ""}]
}

proc gate {x y w net tracks} {
    set track [dict get $tracks $net]
    metal m1 [expr {$x - 0.13}] [expr {$y + $w / 2.0 + 0.14}] [expr {$x + 0.13}] $track
    via 1 $x $track
    reach $net $track $x
}

# One device, "name w l drain gate source", drain on the left.
proc fet {model spec cx y sd gates} {
    lassign $spec name w l drain gatenet source
    device $model $name $cx $y $w $l
    set pitch [expr {$l / 2.0 + 0.19}]
    column [expr {$cx - $pitch}] $y $w $drain $sd
    column [expr {$cx + $pitch}] $y $w $source $sd
    gate $cx $y $w $gatenet $gates
}

# A PMOS over an NMOS on one centre line, either of them may be left out.
# The left edge of the wider diffusion lies at x; returns where the next
# diffusion may start.
proc pair {x pspec nspec} {
    set half 0
    foreach spec [list $pspec $nspec] {
        if {[llength $spec]} { set half [expr {max($half, [lindex $spec 2] / 2.0 + 0.34)}] }
    }
    set cx [expr {$x + $half}]
    if {[llength $pspec]} { fet sg13_hv_pmos $pspec $cx $::yp $::psd $::pgates }
    if {[llength $nspec]} { fet sg13_hv_nmos $nspec $cx $::yn $::nsd $::ngates }
    return [expr {$cx + $half + 0.6}]
}

# A net's Metal3 riser at x through each of its tracks in the current slice
# and the given bus heights, with a via2 on each, and on to the heights in
# extend. Risers are drawn once every device is placed.
set planned {}

proc riser {net x {buses {}} {extend {}}} {
    lappend ::planned [list $::slice $net $x $buses $extend]
}

proc rise {net x buses extend} {
    set ys {}
    dict for {key span} $::reach {
        lassign $key name y tag
        if {$name eq $net && $tag eq $::slice} { lappend ys [list $y $tag] }
    }
    foreach y $buses { lappend ys [list $y bus] }
    if {[llength $ys] < 1} { error "no track of $net for its riser" }
    set heights $extend
    foreach spot $ys {
        lassign $spot y tag
        reach $net $y $x $tag
        via 2 $x $y
        lappend heights $y
    }
    set bottom [tcl::mathfunc::min {*}$heights]
    set top [expr {max([tcl::mathfunc::max {*}$heights], $bottom + 0.2)}]
    metal m3 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
    lappend ::risers [list $net $x $bottom $top]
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
                error "tracks of $net and $other meet near x = $low, y = $y"
            }
        }
        metal m2 [expr {$low - 0.3}] [expr {$y - 0.15}] [expr {$high + 0.3}] [expr {$y + 0.15}]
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

# Tap strip of a thick-oxide tie, kind n or p, with a via1 every 6 um onto
# the rail's bus track laid over it.
proc tap {kind net x1 x2 y} {
    box $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    paint hv${kind}sc
    box grow c 0.07
    paint hv${kind}sd
    metal m1 [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x2 + 0.05}] [expr {$y + 0.08}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2} {set x [expr {$x + 6.0}]} {
        via 1 $x $y
        reach $net $y $x bus
    }
}

proc pin {name layer x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# Capacitor with its lower left corner at x y. Returns its outline.
proc cap {name x y size} {
    box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    select clear
    set edge [expr {$size + 1.2}]
    return [list $x $y [expr {$x + $edge}] [expr {$y + $edge}]]
}

# Top plate contact above a capacitor's upper edge at x: the riser ends on a
# Metal4 step to an M5 island, and a TopMetal1 tab runs from the island down
# over the plate's own TopMetal1.
proc plate {x top} {
    set y [expr {$top + 0.75}]
    via 3 $x $y
    metal m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.75}] [expr {$y + 0.15}]
    set island [expr {$x + 0.6}]
    via 4 $island $y
    metal m5 [expr {$island - 0.45}] [expr {$y - 0.45}] [expr {$island + 0.45}] [expr {$y + 0.45}]
    via 5 $island $y 0.31
    metal m6 [expr {$island - 1.0}] [expr {$top - 2.0}] [expr {$island + 1.0}] [expr {$y + 1.0}]
    return $y
}

# Vias from a Metal3 riser at x y down onto an M5 bus, 0.5 um apart.
proc sink {x y} {
    via 3 $x $y
    metal m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.65}] [expr {$y + 0.15}]
    via 4 [expr {$x + 0.5}] $y
}

load drv
units microns
drc off

# FLOORPLAN
# One strip of devices, NMOS below and PMOS above, split into slices from
# left to right: input buffers, the four delay cells, the guard selection
# and the phase pairs of stages 1, 2, 3 and the guard. Under each band lie
# its drain and source tracks, above it its gate tracks. The buses between
# slices run under the NMOS band, away from the phase outputs, which leave
# upward to the top edge. G, the input of the guard pair, takes the lowest
# bus. Below the strip lie the resistors, the phase capacitors under their
# pairs and the delay capacitors under those.
set yn 0.0
set yp 8.0
set top 15.0
set bus [dict create S0 -4.2 SB -4.8 GD -5.4 D3 -6.0 D2 -6.6 D1 -7.2 D0 -7.8 G -8.4]
set vss_rail [expr {$yn - 0.6}]
set vdd_rail $yp
set vss_tap -9.6
set vdd_tap [expr {$yp + 5.0}]
set channel -10.8

# The output riser of a phase at x runs from the top edge down to the plate
# contact of its capacitor, of the given size, in the row below the strip.
set capbottom -38.0
proc output {net x size} {
    set ::output($net) $x
    set ::size($net) $size
    set contact [expr {$::capbottom + $size + 1.2 + 0.75}]
    riser $net $x {} [list $contact $::top]
}

# Rail risers join the rails to their taps at the start of each slice.
set railx {}

proc rails {x} {
    lappend ::railx $x
    set ::slice rails
    riser VSS $x [list $::vss_rail $::vss_tap]
    riser VDD $x [list $::vdd_rail $::vdd_tap]
}

# INPUT BUFFERS
set x 0.5
rails $x
set x [expr {$x + 0.6}]
set slice in
set nsd [band $yn {VSS -0.6 SB -1.2 S0 -1.8 GB -2.4 GD -3.0}]
set ngates [band $yn {SAMPLE 1.9 SB 2.5 GUARD 3.1 GB 3.7}]
set psd [band $yp {VDD 0 SB -0.6 S0 -1.2 GB -1.8 GD -2.4}]
set pgates [band $yp {SAMPLE 1.9 SB 2.5 GUARD 3.1 GB 3.7}]
set x [pair $x {xin1_xmp 1 0.45 SB SAMPLE VDD} {xin1_xmn 0.5 0.45 SB SAMPLE VSS}]
set x [pair $x {xin2_xmp 1 0.45 S0 SB VDD} {xin2_xmn 0.5 0.45 S0 SB VSS}]
set x [pair $x {xing1_xmp 1 0.45 GB GUARD VDD} {xing1_xmn 0.5 0.45 GB GUARD VSS}]
set x [pair $x {xing2_xmp 1 0.45 GD GB VDD} {xing2_xmn 0.5 0.45 GD GB VSS}]
set xsample [expr {$x + 0.3}]
riser SAMPLE $xsample
riser SB [expr {$x + 0.9}] [list [dict get $bus SB]]
riser S0 [expr {$x + 1.5}] [list [dict get $bus S0]]
set xguard [expr {$x + 2.1}]
riser GUARD $xguard
riser GB [expr {$x + 2.7}]
riser GD [expr {$x + 3.3}] [list [dict get $bus GD]]
set x [expr {$x + 4.5}]

# DELAY CELLS
# The two resistors of a cell stand side by side below the strip, joined at
# their lower ends, and its capacitor lies in the lowest row. RIN and RC
# reach them through a channel of Metal2 tracks under the strip.
set delays {xd3 S0 D3 xd32 D3 D2 xd21 D2 D1 xd10 D1 D0}
set cell 0
foreach {name in out} $delays {
    rails $x
    set x [expr {$x + 0.6}]
    set slice $name
    set rin ${name}_rin
    set rc ${name}_rc
    set rs ${name}_rs
    set rsb ${name}_rsb
    set nsd [band $yn [list VSS -0.6 $rin -1.2 $rs -1.8 $rsb -2.4 $out -3.0]]
    set psd [band $yp [list VDD 0 $rin -0.6 $rs -1.2 $rsb -1.8 $out -2.4]]
    set ngates [band $yn [list $in 1.9 $rc 2.5 $rs 3.1 $rsb 3.7]]
    set pgates [band $yp [list $in 1.9 $rc 2.5 $rs 3.1 $rsb 3.7]]
    set x [pair $x [list ${name}_xi1_xmp 1 0.45 $rin $in VDD] [list ${name}_xi1_xmn 0.5 0.45 $rin $in VSS]]
    set x [pair $x [list ${name}_xi2_xmp 1 0.45 $rs $rc VDD] [list ${name}_xi2_xmn 0.5 0.45 $rs $rc VSS]]
    set x [pair $x [list ${name}_xi3_xmp 1 0.45 $rsb $rs VDD] [list ${name}_xi3_xmn 0.5 0.45 $rsb $rs VSS]]
    set x [pair $x [list ${name}_xi4_xmp 1 0.45 $out $rsb VDD] [list ${name}_xi4_xmn 0.5 0.45 $out $rsb VSS]]
    set chan($rin) [expr {$channel - 1.2 * $cell}]
    set chan($rc) [expr {$channel - 1.2 * $cell - 0.6}]
    riser $rin [expr {$x + 0.3}] [list $chan($rin)]
    riser $rs [expr {$x + 0.9}]
    riser $rsb [expr {$x + 1.5}]
    riser $in [expr {$x + 2.1}] [list [dict get $bus $in]]
    riser $out [expr {$x + 2.7}] [list [dict get $bus $out]]
    riser $rc [expr {$x + 3.3}] [list $chan($rc)]
    set x [expr {$x + 4.5}]
    incr cell
}

# GUARD SELECTION
rails $x
set x [expr {$x + 0.6}]
set slice xsel
set nsd [band $yn {VSS -0.6 D0 -1.2 xsel_h -1.8 G -2.4 xsel_hb -3.0 GD -3.6}]
set ngates [band $yn {SB 1.9 xsel_h 2.5 xsel_hb 3.1}]
set psd [band $yp {VDD 0 D0 -0.6 xsel_h -1.2 G -1.8 xsel_hb -2.4 GD -3.0}]
set pgates [band $yp {S0 1.9 SB 2.5 xsel_h 3.1}]
set x [pair $x {xsel_xthp 1 0.45 D0 S0 xsel_h} {xsel_xthn 0.5 0.45 D0 SB xsel_h}]
set x [pair $x {xsel_xmph 1 0.45 xsel_h SB VDD} {xsel_xmng 0.5 0.45 G xsel_h VSS}]
set x [pair $x {xsel_xih_xmp 1 0.45 xsel_hb xsel_h VDD} {xsel_xih_xmn 0.5 0.45 xsel_hb xsel_h VSS}]
set x [pair $x {xsel_xtgp 1 0.45 GD xsel_h G} {xsel_xtgn 0.5 0.45 GD xsel_hb G}]
riser D0 [expr {$x + 0.3}] [list [dict get $bus D0]]
riser S0 [expr {$x + 0.9}] [list [dict get $bus S0]]
riser SB [expr {$x + 1.5}] [list [dict get $bus SB]]
riser GD [expr {$x + 2.1}] [list [dict get $bus GD]]
riser xsel_h [expr {$x + 2.7}]
riser xsel_hb [expr {$x + 3.3}]
riser G [expr {$x + 3.9}] [list [dict get $bus G]]
set x [expr {$x + 5.1}]

# STAGE 1 PAIR
# The P1 branch is on the left, the P1B branch on the right, each with its
# output riser at its own end. The ramp nodes PS and NS stay on one track
# each, inside the pair. XTN sits beside the B riser, so that the long track
# to it is on D1, ahead of the split, and B carries no more wiring than A.
rails $x
set x [expr {$x + 0.6}]
set slice xph1
set nsd [band $yn {VSS -0.6 D1 -1.2 xph1_a -1.8 xph1_b -2.4 xph1_ns -3.0 P1 -3.6 P1B -3.6}]
set ngates [band $yn {xph1_a 1.9 D1 2.5 VDD 3.1 xph1_b 3.7 NB 4.3}]
set psd [band $yp {VDD 0 D1 -0.6 xph1_a -1.2 xph1_b -1.8 xph1_ps -2.4 P1 -3.0 P1B -3.0}]
set pgates [band $yp {PB 1.9 xph1_a 2.5 D1 3.1 VSS 3.7 xph1_b 4.3}]
set p1 [expr {$x + 0.3}]
set x [expr {$x + 0.9}]
set x [pair $x {xph1_xmpw 0.5 0.45 P1 xph1_a xph1_ps} {xph1_xmpn 2.2 0.45 P1 xph1_a VSS}]
set x [pair $x {xph1_xmps 1.4 4 xph1_ps PB VDD} {xph1_xian 1.5 0.45 xph1_a D1 VSS}]
riser PB [expr {$x + 0.3}]
riser xph1_a [expr {$x + 0.9}]
riser VSS [expr {$x + 1.5}] [list $vss_rail]
set x [expr {$x + 2.1}]
set x [pair $x {xph1_xiap_1 1.5 0.45 xph1_a D1 VDD} {}]
set x [pair $x {xph1_xiap_2 1.5 0.45 xph1_a D1 VDD} {}]
riser D1 [expr {$x + 0.3}] [list [dict get $bus D1]]
riser VDD [expr {$x + 0.9}] [list $vdd_rail]
set x [expr {$x + 1.5}]
foreach piece {1 2 3 4} {
    set x [pair $x [list xph1_xtp_$piece 1.25 0.45 D1 VSS xph1_b] {}]
}
set x [pair $x {xph1_xtp_5 1.25 0.45 D1 VSS xph1_b} {xph1_xtn 2.5 0.45 D1 VDD xph1_b}]
riser xph1_b [expr {$x + 0.3}]
set x [expr {$x + 0.9}]
set x [pair $x {xph1_xmbp_1 1.6 0.45 P1B xph1_b VDD} {xph1_xmnw 0.5 0.45 P1B xph1_b xph1_ns}]
set x [pair $x {xph1_xmbp_2 1.6 0.45 P1B xph1_b VDD} {xph1_xmns 0.7 4 xph1_ns NB VSS}]
set x [pair $x {xph1_xmbp_3 1.6 0.45 P1B xph1_b VDD} {}]
set x [pair $x {xph1_xmbp_4 1.6 0.45 P1B xph1_b VDD} {}]
riser NB [expr {$x + 0.3}]
output P1 $p1 20
output P1B [expr {$x + 0.9}] 20
set x [expr {$x + 1.5}]
set previous P1B

# STAGES 2 AND 3 AND THE GUARD
# Each pair is mirrored about its transmission gate and inverter, so that P
# and PB take equal tracks to their risers at the two ends of the slice.
foreach {name d p pb} {xph2 D2 P2 P2B xph3 D3 P3 P3B xphg G PG PGB} {
    set x [expr {max($x, $output($previous) + ($size($previous) + 1.2) / 2.0 + 4.2)}]
    rails $x
    set x [expr {$x + 0.6}]
    set slice $name
    set a ${name}_a
    set b ${name}_b
    set nsd [band $yn [list VSS -0.6 $d -1.2 $a -1.8 $b -2.4 $p -3.0 $pb -3.0]]
    set ngates [band $yn [list $d 1.9 VDD 2.5 $a 3.1 $b 3.1]]
    set psd [band $yp [list VDD 0 $d -0.6 $a -1.2 $b -1.8 $p -2.4 $pb -2.4]]
    set pgates [band $yp [list $d 1.9 VSS 2.5 $a 3.1 $b 3.1]]
    set left [expr {$x + 0.3}]
    set x [expr {$x + 0.9}]
    set x [pair $x [list ${name}_xmpp 0.87 0.6 $p $a VDD] [list ${name}_xmpn 0.3 0.6 $p $a VSS]]
    riser $a [expr {$x + 0.3}]
    riser VSS [expr {$x + 0.9}] [list $vss_rail]
    set x [expr {$x + 1.5}]
    set x [pair $x [list ${name}_xia_xmp 1 0.45 $a $d VDD] [list ${name}_xia_xmn 0.5 0.45 $a $d VSS]]
    riser $d [expr {$x + 0.3}] [list [dict get $bus $d]]
    riser VDD [expr {$x + 0.9}] [list $vdd_rail]
    set x [expr {$x + 1.5}]
    set x [pair $x [list ${name}_xtp 2.5 0.45 $d VSS $b] [list ${name}_xtn 1 0.45 $d VDD $b]]
    riser $b [expr {$x + 0.3}]
    set x [expr {$x + 0.9}]
    set x [pair $x [list ${name}_xmbp 0.87 0.6 VDD $b $pb] [list ${name}_xmbn 0.3 0.6 VSS $b $pb]]
    output $p $left 6
    output $pb [expr {$x + 0.3}] 6
    set previous $pb
    set x [expr {$x + 0.9}]
}
rails $x
set right [expr {$x + 0.6}]

rails $x
set right [expr {$x + 0.6}]

# PHASE CAPACITORS
# Each capacitor is centred under its output riser and all of them share one
# lower edge, so that the two outputs of a pair see the same wiring.
set slice caps
foreach {p name} {P1 xph1_xcp P1B xph1_xcb P2 xph2_xcp P2B xph2_xcb P3 xph3_xcp P3B xph3_xcb
        PG xphg_xcp PGB xphg_xcb} {
    set edge [expr {$size($p) + 1.2}]
    set outline [cap $name [expr {$output($p) - $edge / 2.0}] $capbottom $size($p)]
    plate $output($p) [lindex $outline 3]
}
set capright [lindex $outline 2]

# RESISTORS
# The rings of all eight share one Metal1 bar at their lower ends, which
# leaves VSS through the riser at the right of the column.
proc resistor {name x y} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l 55 bar 0
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent $x $y
    select cell ${def}_0
    identify $name
    select clear
    return $def
}

set yr [expr {$channel - 1.2 * 3 - 0.6 - 0.6 - 28.67}]
set head 27.74
set k 0
foreach {name in out} $delays {
    foreach part {xr1 xr2} net [list ${name}_rin ${name}_rc] {
        set xr [expr {1.5 + 3.0 * $k}]
        set column($net) $xr
        set def [resistor ${name}_$part $xr $yr]
        incr k
    }
}

# Magic writes no EXTBlock over the resistors, so the resistors' cell gets it
# as a mask hint, 0.18 um around the poly, in internal units of 5 nm. A hint
# in the top cell lost all but its first rectangle.
load $def
units internal
property MASKHINTS_EXTBLOCK "-86 -5622 86 5622"
units microns
load drv
set rm [expr {$yr - $head}]
foreach {name in out} $delays {
    set x1 $column(${name}_rin)
    set x2 $column(${name}_rc)
    metal m2 [expr {$x1 - 0.18}] [expr {$rm - 0.185}] [expr {$x2 + 0.18}] [expr {$rm + 0.185}]
    pin ${name}_rm m2 [expr {($x1 + $x2) / 2.0}] $rm
}

# The lower VSS riser shares the line of the first rail riser right of the
# resistors, so that their vias on the tap track coincide.
foreach x $railx {
    if {$x > 24.3} {
        set vssx $x
        break
    }
}
if {$vssx > 25.0} { error "no rail riser between the resistors and the delay capacitors" }
set ring [expr {$yr - 28.49}]
metal m1 0.4 [expr {$ring - 0.15}] [expr {$vssx - 0.35}] [expr {$ring + 0.15}]
set slice rings
reach VSS $ring [expr {$vssx - 0.5}] bus
via 1 [expr {$vssx - 0.5}] $ring

# DELAY CAPACITORS
set rowb [expr {$capbottom - 3.2 - 19.2}]
set k 0
foreach {name in out} $delays {
    set x0 [expr {26.0 + 21.2 * $k}]
    set outline [cap ${name}_xc $x0 $rowb 18]
    set contact($name) [plate [expr {$x0 + 2.0}] [lindex $outline 3]]
    incr k
}
set rowbright [lindex $outline 2]

# CHANNEL
# RIN meets the upper end of the first resistor, RC that of the second and
# the plate contact of the capacitor.
set k 0
foreach {name in out} $delays {
    set slice ${name}_res
    foreach net [list ${name}_rin ${name}_rc] {
        set pad [expr {$yr + $head}]
        metal m2 [expr {$column($net) - 0.15}] $pad [expr {$column($net) + 0.15}] [expr {$pad + 0.75}]
        via 2 $column($net) [expr {$pad + 0.6}]
        riser $net $column($net) [list $chan($net)] [list [expr {$pad + 0.6}]]
    }
    riser ${name}_rc [expr {26.0 + 21.2 * $k + 2.0}] [list $chan(${name}_rc)] [list $contact($name)]
    incr k
}

# VSS OF THE LOWER PART
# Metal5 bars along the lower edges of both capacitor rows take the bottom
# plates to the VSS riser beside the resistors.
set slice vss
metal m5 [expr {$vssx - 0.2}] [expr {$capbottom - 0.6}] $capright [expr {$capbottom + 0.4}]
metal m5 [expr {$vssx - 0.2}] [expr {$rowb - 0.6}] $rowbright [expr {$rowb + 0.4}]
sink $vssx [expr {$capbottom - 0.1}]
sink $vssx [expr {$rowb - 0.1}]
riser VSS $vssx [list $vss_tap $ring] [list [expr {$capbottom - 0.1}] [expr {$rowb - 0.1}]]

# TAPS AND WELL
tap p VSS 0.4 [expr {$right - 0.4}] $vss_tap
tap n VDD 0.4 [expr {$right - 0.4}] $vdd_tap
metal nwell -0.5 [expr {$yp - 1.25 - 1.2}] [expr {$right + 0.5}] [expr {$vdd_tap + 1.0}]
foreach plan $planned {
    lassign $plan slice net x buses extend
    rise $net $x $buses $extend
}
tracks

# PORTS
pin VDD m3 0.5 $vdd_tap
pin VSS m3 0.5 $vss_tap
pin SAMPLE m3 $xsample 5.0
pin GUARD m3 $xguard 5.0
foreach {net x bottom high} [join $risers] {
    if {$net in {NB PB}} { pin $net m3 $x $high }
}
foreach p {P1 P1B P2 P2B P3 P3B PG PGB} {
    pin $p m3 $output($p) [expr {$top - 0.05}]
}

# Inner nets are labelled too, so that the extracted netlist keeps the
# schematic's names.
set named {}
foreach {net x bottom high} [join $risers] {
    if {$net ni {VDD VSS NB PB SAMPLE GUARD P1 P1B P2 P2B P3 P3B PG PGB} && $net ni $named} {
        pin $net m3 $x $high
        lappend named $net
    }
}
dict for {key span} $reach {
    lassign $key net y
    if {$net in {xph1_ps xph1_ns}} { pin $net m2 [lindex $span 0] $y }
}

# The thick oxide of every device and tap is one rectangle, which leaves no
# notch between neighbours.
property MASKHINTS_THKOX [format "%.3f %.3f %.3f %.3f" -1.0 [expr {$vss_tap - 0.8}] [expr {$right + 1.0}] [expr {$vdd_tap + 1.2}]]

select top cell
gds write drv
quit -noprompt
