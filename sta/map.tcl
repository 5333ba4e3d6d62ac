# ----------------------------------------------------------------------------
# map.tcl  Yosys mapping of one design onto its Liberty files
# ----------------------------------------------------------------------------
# Run as yosys -c map.tcl with JUDRO_DESIGN, JUDRO_TOP, JUDRO_LIBERTY (one
# Liberty path on each line) and JUDRO_NETLIST set, and with TMPDIR=/tmp
# because abc hangs on a long TMPDIR when TERM is unset. JUDRO_GATES and
# JUDRO_TECHMAP, when set, select the gate path of judro/timing/sta.py.

yosys -import

set design  [file normalize $::env(JUDRO_DESIGN)]
set top     $::env(JUDRO_TOP)
set netlist [file normalize $::env(JUDRO_NETLIST)]

# abc and stat take every library, each after its own -liberty
set libraries {}
set options   {}
foreach liberty [split $::env(JUDRO_LIBERTY) "\n"] {
    lappend libraries [file normalize $liberty]
    lappend options -liberty [file normalize $liberty]
}

# The default abc script ends in &nf, which crashes on a library without a
# buffer, so the delay mapper map is used instead.
set script "+strash;dc2;dch,-f;map;topo"

# ----------------------------------------------------------------------------
# Design and cells
# ----------------------------------------------------------------------------

foreach liberty $libraries {
    read_liberty -lib $liberty
}
read_verilog $design

# ----------------------------------------------------------------------------
# Synthesis and mapping
# ----------------------------------------------------------------------------

synth -top $top -flatten

# abc refuses a library of fewer than three function classes and drops the
# inversions on one without an inverter, so such a library is mapped onto
# Yosys gate types and then through a techmap written from its functions.
if {[info exists ::env(JUDRO_GATES)]} {
    abc -g $::env(JUDRO_GATES)
    techmap -map [file normalize $::env(JUDRO_TECHMAP)]
} else {
    abc {*}$options -script $script
}
opt_clean

# ----------------------------------------------------------------------------
# Checks and netlist
# ----------------------------------------------------------------------------

# Selections stay unbraced, since Tcl would hand a braced one to Yosys as a
# single pattern that matches nothing.
check -assert
select -assert-none t:\$* t:\$scopeinfo %d
stat {*}$options
write_verilog -noattr $netlist
