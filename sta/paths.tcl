# ----------------------------------------------------------------------------
# paths.tcl  OpenSTA longest path and SDF of one mapped netlist
# ----------------------------------------------------------------------------
# Run as sta -no_init -no_splash -exit paths.tcl with JUDRO_LIBERTY (one
# Liberty path on each line), JUDRO_NETLIST, JUDRO_TOP, JUDRO_INPUT_TRANSITION
# (ns), JUDRO_OUTPUT_LOAD (fF) and JUDRO_PATH_COUNT set; JUDRO_SDF, when set,
# names the SDF file to write, and JUDRO_PATH a path script of
# judro/timing/paths.py.

set netlist $::env(JUDRO_NETLIST)
set top     $::env(JUDRO_TOP)

# Constraints in ns and fF
set period           10.0
set input_transition $::env(JUDRO_INPUT_TRANSITION)
set output_load      $::env(JUDRO_OUTPUT_LOAD)

# ----------------------------------------------------------------------------
# Libraries and design
# ----------------------------------------------------------------------------

foreach liberty [split $::env(JUDRO_LIBERTY) "\n"] {
    read_liberty $liberty
}
read_verilog $netlist
link_design  $top

# Commands and reports use ns and fF whatever units the library was written in
set_cmd_units -time ns -capacitance fF

# ----------------------------------------------------------------------------
# Virtual clock and port constraints
# ----------------------------------------------------------------------------

create_clock -name vclk -period $period
set_input_delay      0 -clock vclk [all_inputs]
set_output_delay     0 -clock vclk [all_outputs]
set_input_transition $input_transition [all_inputs]
set_load             $output_load [all_outputs]

# ----------------------------------------------------------------------------
# Report and SDF
# ----------------------------------------------------------------------------

# A path script, when given, sets the side inputs, disables the side arcs and
# reports the one path that it names.
if {[info exists ::env(JUDRO_PATH)]} {
    source $::env(JUDRO_PATH)
} else {
    # The count worst paths, in order of slack
    set count $::env(JUDRO_PATH_COUNT)
    report_checks -path_delay max -group_path_count $count -endpoint_path_count $count -sort_by_slack \
        -format full_clock_expanded -fields {slew cap input_pins} -digits 4
}

if {[info exists ::env(JUDRO_SDF)]} {
    write_sdf -digits 6 -no_timestamp -no_version $::env(JUDRO_SDF)
}
