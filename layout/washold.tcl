proc metal {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# One via, 1 for via1 up to 4 for via4, centred on x y. The kit's via
# procedures read the box in internal units.
proc via {number x y {half 0.105}} {
    units internal
    box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sg13g2::via${number}_draw
    units microns
}

# Vias from metal "from" up to metal "to" at one point, with 0.4 um pads on
# the metals between for their minimum area.
proc stack {x y from to} {
    for {set number $from} {$number < $to} {incr number} {
        via $number $x $y
        if {$number > $from} {
            metal m$number [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Straight wires of the given width between two points on one line.
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    metal $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc pin {name layer x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# The blocks are placed as their GDS holds them. Read-only cells are written
# back unchanged, with the EXTBlock and thick-oxide hints of their scripts.
gds readonly true
gds noduplicates true
foreach block {bias drv wbuf sw3 rbuf} {
    gds read $block.gds
}

load washold
units microns
drc off

# FLOORPLAN
# The driver lies at the bottom with its phase outputs on its upper edge. The
# switch sits above the driver's right half, with the phase channel between
# them, and the bias to its left. The write buffer and the read buffer lie
# above, and the read buffer is placed so that HOLD rises straight from the
# switch into its input.
set origin [dict create drv {0 0} sw3 {74.0 31.5} bias {-10.2 27.0} wbuf {-5.98 72.8} rbuf {96.02 73.16}]
dict for {block spot} $origin {
    box 0 0 0 0
    getcell $block child 0 0 parent {*}$spot
}

# A pin of a block in the top cell's coordinates.
proc at {block x y} {
    lassign [dict get $::origin $block] dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# PHASES
# Each phase leaves the driver upward in Metal3, runs left on its own Metal4
# track and climbs to the switch's Metal2 bus, which is lengthened leftward.
# The lower tracks end further left, so no phase crosses another. PG and PGB
# run on the upper tracks, 2 um above the other phases.
# name, driver output x, bus height in sw3, track y, column x
set phases {
    P1  74.12 5.75 17.0 66.8
    P1B 109.71 5.2 18.0 67.6
    P2  125.41 4.65 19.0 68.4
    P2B 137.43 4.1 20.0 69.2
    P3  146.13 3.55 21.0 70.0
    P3B 158.15 3.0 22.0 70.8
    PG  166.85 2.45 24.0 72.0
    PGB 178.87 1.9 25.0 72.8
}
foreach {name output bus track column} $phases {
    lassign [at sw3 1.5 $bus] edge y
    metal m2 [expr {$column - 0.15}] [expr {$y - 0.13}] $edge [expr {$y + 0.13}]
    via 2 $column $y
    wire m3 $column $track $column $y
    via 3 $column $track
    wire m4 $column $track $output $track
    wire m3 $output 14.85 $output $track
    via 3 $output $track
    pin $name m4 [expr {$column + 0.5}] $track
}

# BIAS LINES
# NB, PB, NC and PC run on Metal4 tracks across the top of the driver. Each
# pin drops to its track in Metal5, and the read buffer's pins reach theirs
# through Metal5 columns at the right, because the switch's plates cover the
# straight way down.
set bias_tracks [dict create NB -2.0 PB -3.0 NC -4.0 PC -5.0]
set bias_columns [dict create NB 213.0 PB 214.0 NC 215.0 PC 216.0]
# net, block, pin x y in the block, pin metal, step left before the drop
# The write buffer's PB column steps 1.4 um left, clear of a Metal5 pad of the bias.
set bias_pins {
    NB bias 18.4 9.0 3 0     NB drv 109.11 4.5 3 0    NB wbuf 7.2 10.2 3 0
    PB bias 0.6 7.0 3 0      PB drv 82.03 10.1 3 0    PB wbuf 59.6 49.7 3 -1.4
    NC bias 54.0 7.0 3 0     NC wbuf 55.0 30.6 2 0
    PC bias 15.8 7.0 3 0     PC wbuf 56.5 44.2 2 0
}
dict for {name track} $bias_tracks {
    set reach($name) [dict get $bias_columns $name]
}
foreach {name block x y layer jog} $bias_pins {
    lassign [at $block $x $y] px py
    set track [dict get $bias_tracks $name]
    if {$jog != 0} {
        stack $px $py $layer 4
        wire m4 $px $py [expr {$px + $jog}] $py
        set px [expr {$px + $jog}]
        set layer 4
    }
    stack $px $py $layer 5
    wire m5 $px $py $px $track 0.4
    via 4 $px $track
    set reach($name) [expr {min($reach($name), $px)}]
}
dict for {name track} $bias_tracks {
    set column [dict get $bias_columns $name]
    wire m4 $reach($name) $track $column $track
    via 4 $column $track
    pin $name m4 [expr {$column - 1.0}] $track
}
foreach {name x y layer} {NB 55.0 22.84 3 PB 33.5 61.84 3 NC 61.5 14.7 2 PC 53.5 52.4 2} {
    lassign [at rbuf $x $y] px py
    set column [dict get $bias_columns $name]
    stack $px $py $layer 4
    wire m4 $px $py $column $py
    via 4 $column $py
    wire m5 $column [dict get $bias_tracks $name] $column $py 0.4
}

# WIN
# From the switch's WIN bus in Metal3 and Metal4 up to the Metal4 line that
# joins the write buffer's output to its compensation plates; the buffer's
# FB riser comes down onto the same line.
lassign [at sw3 6.3 7.42] wx wy
via 2 $wx $wy
wire m3 $wx $wy $wx 45.0
via 3 $wx 45.0
wire m4 $wx 45.0 $wx 107.8
wire m4 77.0 107.8 $wx 107.8
lassign [at wbuf 61.4 73.8] fx fy
via 3 $fx $fy
wire m4 $fx 107.8 $fx $fy
pin WIN m4 $wx 60.0

# HOLD
# Metal3 under the switch's grounded plates, then Metal4 into the read
# buffer's IN riser at its lowest point.
lassign [at sw3 29.52 8.6] hx hy
lassign [at rbuf 7.5 26.84] ix iy
via 2 $hx $hy
wire m3 $hx $hy $hx 72.6
via 3 $hx 72.6
wire m4 $hx 72.6 $hx $iy
via 3 $ix $iy
pin HOLD m3 $hx 60.0

# VOUT
# The guard drive VG leaves the top of its riser, above the switch's phase
# buses, in Metal4 under C0 on N1 and crosses over HOLD in Metal5 between the
# switch and the read buffer. VOUT then joins the buffer's FB and OUT and
# leaves to the right.
lassign [at sw3 20.57 8.4] gx gy
lassign [at rbuf 24.0 27.14] bx by
lassign [at rbuf 83.5 27.14] ox oy
via 3 $gx $gy
wire m4 $gx $gy $gx 71.2
via 4 $gx 71.2
wire m5 $gx 71.2 $bx 71.2 0.4
via 4 $bx 71.2
wire m4 $bx 71.2 $bx $by
via 3 $bx $by
wire m4 $bx $by 226.0 $by
via 3 $ox $oy

# SAMPLE AND GUARD
lassign [at drv 8.32 8.5] sx sy
via 3 $sx $sy
wire m4 -21.0 $sy $sx $sy
lassign [at drv 10.12 4.0] ux uy
via 3 $ux $uy
wire m4 -21.0 $uy $ux $uy

# SUPPLY RING
# Two Metal5 rings, VDD inside and VSS outside, each 2 um wide with 1 um
# between them. Every block reaches them in Metal4, which passes under the
# inner ring.
set inner {-15.0 -77.0 220.0 182.0}
set outer {-18.0 -80.0 223.0 185.0}
foreach ring [list $inner $outer] {
    lassign $ring x1 y1 x2 y2
    metal m5 $x1 $y1 [expr {$x1 + 2.0}] $y2
    metal m5 [expr {$x2 - 2.0}] $y1 $x2 $y2
    metal m5 $x1 $y1 $x2 [expr {$y1 + 2.0}]
    metal m5 $x1 [expr {$y2 - 2.0}] $x2 $y2
}

# Supply taps: a via3 onto a block's rail riser and a Metal4 line to the ring.
proc tap {block x y} {
    lassign [at $block $x $y] px py
    via 3 $px $py
    return [list $px $py]
}

proc onto {x y} {
    box [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    paint via4
    box grow c 0.1
    paint m4
}

# VDD
lassign [tap drv 0.5 12.9] x y
wire m4 -14.0 $y $x $y
onto -14.0 $y
lassign [tap bias 2.8 16.5] x y
lassign [at sw3 4.07 12.0] vx vy
metal m1 [expr {$vx - 0.1}] [expr {$vy - 1.9}] [expr {$vx + 0.1}] [expr {$vy + 0.2}]
stack $vx $vy 1 4
wire m4 -14.0 $vy $vx $vy
onto -14.0 $vy
lassign [tap wbuf 59.0 103.3] x y
wire m4 $x $y $x 181.0
onto $x 181.0
lassign [tap rbuf -1.0 99.84] x y
wire m4 $x $y $x 181.0
onto $x 181.0

# VSS
lassign [tap drv 0.5 -8.0] x y
wire m4 -17.0 $y $x $y
onto -17.0 $y
lassign [tap wbuf 59.0 31.4] x y
wire m4 -17.0 $y $x $y
onto -17.0 $y

# One Metal4 line below the switch gathers the bias, the switch and the read
# buffer. The switch's VSS stack already reaches Metal4.
set low 28.0
lassign [tap rbuf -2.2 0.84] rx ry
wire m4 -17.0 $low $rx $low
onto -17.0 $low
wire m4 $rx $low $rx $ry
lassign [tap bias 4.3 4.2] x y
wire m4 $x $low $x $y
lassign [at sw3 2.15 7.0] x y
wire m4 $x $low $x $y 0.4

# PORTS
pin VDD m5 -14.0 0.0
pin VSS m5 -17.0 0.0
pin SAMPLE m4 -20.5 $sy
pin GUARD m4 -20.5 $uy
lassign [at wbuf 60.8 73.2] x y
via 3 $x $y
wire m4 $x $y $x 188.0
pin VIN m4 $x 187.5
pin VOUT m4 225.5 $by

# Inner nets of the switch, for the benches' probes.
lassign [at sw3 6.05 8.0] x y
pin N1 m2 $x $y
lassign [at sw3 12.75 8.6] x y
pin N2 m2 $x $y

select top cell
gds write washold
quit -noprompt
