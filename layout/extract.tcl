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
    # Magic merges the two terminals of a dummy whose source and drain are one net.
    # The empty one gets no area, and ext2spice then sizes it from the whole net's
    # Metal1, which gave tgref's NMOS dummy 6.42 um2 of junction to the substrate.
    # The measured terminal goes first, as the source, and the empty one gets an
    # explicit zero as the drain, because the kit's models replace both areas with
    # their own estimate when as is zero.
    set merged [rewrite $cell.ext \
        {^(device msubckt .* )("[^"]+") 0 0 ("[^"]+" [0-9]+ [0-9]+,[0-9]+)$} {\1\3 \2 0 0,0}]
    puts "merged dummy terminals: $merged"
    if {[regexp -line {^device msubckt .*"[^"]+" 0 0( .*)?$} [contents $cell.ext]]} {
        error "a terminal with no area is left in $cell.ext"
    }

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.spice $cell

    # The kit's models take pre_layout=0 for a drawn device, whose fringe
    # capacitance is extracted; it also shortens the gate overlap by 10 nm.
    rewrite $cell.spice {^(X\S+ .* sg13_\w+mos .*)$} {\1 pre_layout=0}
}

crashbackups stop
drc off
if {[catch {extract_cell $::env(CELL) [file normalize ../..]} problem]} {
    puts stderr "Error: $problem"
    exit 1
}
quit -noprompt
