# ----------------------------------------------------------------------------
# sdf.tcl  OpenSTA read-back of one written SDF file
# ----------------------------------------------------------------------------
# Run as sta -no_init -no_splash -exit sdf.tcl with JUDRO_LIBERTY (one
# Liberty path on each line), JUDRO_NETLIST, JUDRO_TOP and JUDRO_SDF set.

foreach liberty [split $::env(JUDRO_LIBERTY) "\n"] {
    read_liberty $liberty
}
read_verilog $::env(JUDRO_NETLIST)
link_design  $::env(JUDRO_TOP)
read_sdf     $::env(JUDRO_SDF)

# Every cell arc must carry the file's delays
set_cmd_units -time ns -capacitance fF
report_annotated_delay -cell -report_unannotated
