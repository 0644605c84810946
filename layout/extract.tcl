proc schematic_ports {path cell} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} {
        error "no .subckt $cell in $path"
    }
    return [string trim $ports]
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
    set file [open $cell.ext]
    set text [read $file]
    close $file
    set merged [regsub -all -line \
        {^(device msubckt .* )("[^"]+") 0 0 ("[^"]+" [0-9]+ [0-9]+,[0-9]+)$} \
        $text {\1\3 \2 0 0,0} text]
    set file [open $cell.ext w]
    puts -nonewline $file $text
    close $file
    puts "merged dummy terminals: $merged"

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.spice $cell

    # The kit's models take pre_layout=0 for a drawn device, whose fringe
    # capacitance is extracted; it also shortens the gate overlap by 10 nm.
    set file [open $cell.spice]
    set text [read $file]
    close $file
    regsub -all -line {^(X\S+ .* sg13_\w+mos .*)$} $text {\1 pre_layout=0} text
    set file [open $cell.spice w]
    puts -nonewline $file $text
    close $file
}

crashbackups stop
drc off
if {[catch {extract_cell $::env(CELL) [file normalize ../..]} problem]} {
    puts stderr "Error: $problem"
    exit 1
}
quit -noprompt
