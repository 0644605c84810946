proc contents {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc schematic_ports {path cell} {
    if {![regexp -line "^\\.subckt $cell (.*)$" [contents $path] -> ports]} {
        error "no .subckt $cell in $path"
    }
    return [string trim $ports]
}

# Applies one line-wise substitution to a file and returns the count of lines changed.
proc rewrite {path pattern replacement} {
    set count [regsub -all -line $pattern [contents $path] $replacement text]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $count
}

# Terminal records of every MOS in a copy of the cell with Metal1 and Via1 erased, keyed
# by the device's model and place. Each diffusion is then a node of its own, so Magic
# measures both ends of a dummy whose source is its drain.
proc split_terminals {cell} {
    load ${cell}_drawn
    flatten ${cell}_split
    load ${cell}_split
    select top cell
    erase metal1,via1
    extract all

    set terminals [dict create]
    foreach line [split [contents ${cell}_split.ext] \n] {
        set term {"([^"]+)" ([0-9]+) ([0-9]+,[0-9]+)}
        if {[regexp "^device msubckt (\\S+ \\S+ \\S+ \\S+ \\S+) .* $term $term\$" $line \
                -> key first length1 area1 second length2 area2]} {
            if {$first eq $second} {
                error "the ends of the device at $key share a node with Metal1 erased"
            }
            dict set terminals $key [list "$length1 $area1" "$length2 $area2"]
        }
    }
    return $terminals
}

# Magic writes a dummy whose source is its drain with one measured terminal and a twin of
# no length and no area. The measured one goes first, as the source, and the twin gets
# the other diffusion as measured in the split copy. Returns the count of dummies.
proc measure_dummies {cell terminals} {
    set pattern {^(device msubckt (\S+ \S+ \S+ \S+ \S+) .* )("[^"]+") 0 0 ("[^"]+") [0-9]+ ([0-9]+,[0-9]+)$}
    set lines {}
    set count 0
    foreach line [split [contents $cell.ext] \n] {
        if {[regexp $pattern $line -> head key twin node area]} {
            if {![dict exists $terminals $key]} {
                error "no device at $key in the split copy of $cell"
            }
            lassign [dict get $terminals $key] first second
            if {[lindex $first 1] ne $area} {
                lassign [list $second $first] first second
            }
            if {[lindex $first 1] ne $area} {
                error "the measured terminal of the dummy at $key matches neither of its diffusions"
            }
            set line "$head$node $first $twin $second"
            incr count
        }
        lappend lines $line
    }
    set file [open $cell.ext w]
    puts -nonewline $file [join $lines \n]
    close $file
    return $count
}

# Magic gives the body of each poly resistor a node of its own, which only
# capacitors reach, so the operating point finds a singular matrix there. The
# kit's rppd model carries the body's capacitance to the substrate, so a
# capacitor from a body to VSS is dropped. Any other capacitor on a body is split
# in halves onto the resistor's two ends. Returns the count of bodies.
proc split_bodies {cell} {
    set ends [dict create]
    foreach line [split [contents $cell.ext] \n] {
        if {[regexp {^device rsubckt \S+ .* "[^"]+" "([^"]+)" \S+ \S+ "([^"]+)" \S+ \S+ "([^"]+)" } $line -> body first second]} {
            dict set ends [string map {[ _ ] _} $body] [list $first $second]
        }
    }
    set lines {}
    foreach line [split [contents $cell.spice] \n] {
        if {[regexp {^(C\S+) (\S+) (\S+) ([0-9.eE+-]+)([a-z]*)$} $line -> name a b value unit]} {
            set sides {}
            foreach node [list $a $b] {
                lappend sides [expr {[dict exists $ends $node] ? [dict get $ends $node] : [list $node]}]
            }
            if {([llength [lindex $sides 0]] > 1 && $b eq "VSS") || ([llength [lindex $sides 1]] > 1 && $a eq "VSS")} {
                continue
            }
            if {[llength [lindex $sides 0]] > 1 || [llength [lindex $sides 1]] > 1} {
                set share [expr {$value / ([llength [lindex $sides 0]] * [llength [lindex $sides 1]])}]
                set index 0
                foreach x [lindex $sides 0] {
                    foreach y [lindex $sides 1] {
                        if {$x ne $y} { lappend lines "${name}_[incr index] $x $y [format %g $share]$unit" }
                    }
                }
                continue
            }
        }
        lappend lines $line
    }
    foreach line $lines {
        foreach node [dict keys $ends] {
            if {[string first $node $line] >= 0} {
                error "the body node $node of a resistor is left in $cell.spice"
            }
        }
    }
    set file [open $cell.spice w]
    puts -nonewline $file [join $lines \n]
    close $file
    return [dict size $ends]
}

# A value with an SI suffix, as ext2spice writes it, in base units.
proc si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([0-9.eE+-]+)([fpnum]?)$} $text -> number unit]} {
        error "cannot read the value $text"
    }
    if {$unit eq ""} { return $number }
    return [expr {$number * [dict get $scale $unit]}]
}

# PARALLEL PIECES
# A matched device is drawn as several pieces with the same terminals, and every
# piece costs the simulator a PSP instance. Pieces of one model and length on the
# same four nets become one device with their widths, fingers and diffusions summed,
# which is the multi-finger device that they form; the kit scales mismatch with the
# total area, so a merged device draws the same spread. A device whose four
# terminals are one net (a dummy tied to its rail) carries no current and is
# dropped. Returns the counts of lines before and after.
proc merge_parallel {cell} {
    set devices [dict create]
    set order {}
    set lines {}
    set before 0
    foreach line [split [contents $cell.spice] \n] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_\w+mos) (.*)$} $line -> d g s b model rest]} {
            lappend lines $line
            continue
        }
        incr before
        set params [dict create ng 1]
        foreach field $rest {
            lassign [split $field =] name value
            if {$name ni {w l ng ad as pd ps pre_layout}} {
                error "a device of $cell.spice carries $name, which the merge does not sum: $line"
            }
            dict set params $name $value
        }
        if {$d eq $g && $g eq $s && $s eq $b} { continue }
        foreach {one other} {ad as pd ps} {
            foreach name [list $one $other] {
                if {![dict exists $params $name]} { error "no $name on a device of $cell.spice: $line" }
            }
        }
        if {[string compare $d $s] > 0} {
            lassign [list $s $d] d s
            lassign [list [dict get $params as] [dict get $params ad]] ad as
            lassign [list [dict get $params ps] [dict get $params pd]] pd ps
            dict set params ad $ad
            dict set params as $as
            dict set params pd $pd
            dict set params ps $ps
        }
        set key [list $model [dict get $params l] $d $g $s $b [dict get $params pre_layout]]
        if {![dict exists $devices $key]} {
            lappend order $key
            dict set devices $key [dict create w 0 ng 0 ad 0 as 0 pd 0 ps 0]
        }
        set sums [dict get $devices $key]
        foreach name {w ng ad as pd ps} {
            dict set sums $name [expr {[dict get $sums $name] + [si [dict get $params $name]]}]
        }
        dict set devices $key $sums
    }

    set index 0
    set merged {}
    foreach key $order {
        lassign $key model length d g s b drawn
        set sums [dict get $devices $key]
        lappend merged [format "XM%d %s %s %s %s %s w=%gu l=%s ng=%d ad=%gp as=%gp pd=%gu ps=%gu pre_layout=%s" \
            [incr index] $d $g $s $b $model [expr {[dict get $sums w] * 1e6}] $length \
            [expr {round([dict get $sums ng])}] [expr {[dict get $sums ad] * 1e12}] [expr {[dict get $sums as] * 1e12}] \
            [expr {[dict get $sums pd] * 1e6}] [expr {[dict get $sums ps] * 1e6}] $drawn]
    }
    set ends [lsearch -all -regexp $lines {^\.ends}]
    if {[llength $ends] != 1} { error "$cell.spice has [llength $ends] .ends lines" }
    set at [lindex $ends 0]
    set lines [concat [lrange $lines 0 [expr {$at - 1}]] $merged [lrange $lines $at end]]
    set file [open $cell.spice w]
    puts -nonewline $file [join $lines \n]
    close $file
    return [list $before [llength $merged]]
}

proc extract_cell {cell root} {
    gds read $root/build/gds/$cell.gds
    cellname rename $cell ${cell}_drawn
    load ${cell}_drawn
    flatten $cell
    load $cell

    # Ports in the schematic's order, so that the benches connect by position.
    set index 1
    foreach name [schematic_ports $root/cells/$cell.spice $cell] {
        box 0 0 0 0
        findlabel $name
        select area labels
        if {[lsearch -index 0 [lindex [what -list] 1] $name] < 0} {
            error "no label $name on the drawn $cell"
        }
        port make $index
        select clear
        incr index
    }

    # The settings of the sign-off extraction: capacitance only, every coupling kept.
    select top cell
    extract do local
    extract no resistance
    extract do aliases
    extract all

    # DUMMY TERMINALS
    # Magic merges the two terminals of a dummy whose source and drain are one net and
    # measures one diffusion only. Left empty, the other is sized by ext2spice from the
    # whole net's Metal1 (6.42 um2 on tgref's NMOS dummy), or by the kit's models from
    # their own estimate where as is zero, so both ends are written as drawn.
    set merged [measure_dummies $cell [split_terminals $cell]]
    puts "dummies with both ends measured: $merged"
    if {[regexp -line {^device msubckt .*"[^"]+" (0 0|[0-9]+ 0,0)( .*)?$} [contents $cell.ext]]} {
        error "a terminal with no area is left in $cell.ext"
    }

    load $cell
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.spice $cell
    puts "resistor bodies moved onto their ends: [split_bodies $cell]"

    # The kit's default overlap on every device. pre_layout=0 shortens the HV PMOS overlap
    # from 34.7 nm to 10.7 nm, and PSP scales GIDL with it, which would make the drawn
    # switch leak about 3 times less than the silicon. The HV NMOS card has GIDL off, and
    # its default counts under 0.1 fF of overlap and fringe twice on each side of a device.
    rewrite $cell.spice {^(X\S+ .* sg13_\w+mos .*)$} {\1 pre_layout=1}
    puts "transistors before and after merging parallel pieces: [merge_parallel $cell]"
}

crashbackups stop
drc off
if {[catch {extract_cell $::env(CELL) [file normalize ../..]} problem]} {
    puts stderr "Error: $problem"
    exit 1
}
quit -noprompt
