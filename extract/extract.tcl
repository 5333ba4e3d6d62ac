# ----------------------------------------------------------------------------
# extract.tcl  C-only extraction of kit cell layouts
# ----------------------------------------------------------------------------
# Run from the folder that holds the copied .mag files, or the copied GDS
# named in JUDRO_GDS, because Magic writes its .ext files beside the layout
# it reads.

if {[info exists ::env(JUDRO_GDS)]} {
    gds readonly true
    gds read $::env(JUDRO_GDS)
}

# A GDS label that lies just off its pin shape reads as a plain label, not a
# port (A of sky130_fd_sc_hdll__nand2_1 sits 15 nm beside its li1 pin), so
# each port of the kit netlist that Magic did not find is made from its label.
proc port_names {} {
    set names {}
    for {set i [port first]} {$i >= 0 && $i <= [port last]} {set i [port $i next]} {
        lappend names [port $i name]
    }
    return $names
}

foreach cell $::env(JUDRO_CELLS) {
    load $cell
    select top cell
    set found [port_names]
    foreach name [dict get $::env(JUDRO_PORTS) $cell] {
        if {$name ni $found && ![catch {findlabel $name}]} {
            select area
            port make
        }
    }
    select top cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o ${cell}.spice
}
quit -noprompt
