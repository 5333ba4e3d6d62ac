# ----------------------------------------------------------------------------
# report.tcl  OpenSTA worst path of one mapped netlist
# ----------------------------------------------------------------------------
# Run as sta -no_init -no_splash -exit report.tcl with JUDRO_LIBERTY,
# JUDRO_NETLIST and JUDRO_TOP set.

set liberty $::env(JUDRO_LIBERTY)
set netlist $::env(JUDRO_NETLIST)
set top     $::env(JUDRO_TOP)

# Constraints in ns and fF
set period           10.0
set input_transition 0.040
set output_load      5.0

# ----------------------------------------------------------------------------
# Library and design
# ----------------------------------------------------------------------------

read_liberty $liberty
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
# Report
# ----------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4
