# ----------------------------------------------------------------------------
# extract.tcl  C-only extraction of kit cell layouts
# ----------------------------------------------------------------------------
# Run from the folder that holds the copied .mag files, because Magic writes
# its .ext files beside the layout it reads.

foreach cell $::env(JUDRO_CELLS) {
    load $cell
    select top cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o ${cell}.spice
}
quit -noprompt
