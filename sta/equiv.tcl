# ----------------------------------------------------------------------------
# equiv.tcl  Equivalence of a mapped netlist and its design
# ----------------------------------------------------------------------------
# Run as yosys -c equiv.tcl with JUDRO_DESIGN, JUDRO_TOP, JUDRO_LIBERTY (one
# Liberty path on each line) and JUDRO_NETLIST set.

yosys -import

set design  [file normalize $::env(JUDRO_DESIGN)]
set top     $::env(JUDRO_TOP)
set netlist [file normalize $::env(JUDRO_NETLIST)]

# ----------------------------------------------------------------------------
# Gold design
# ----------------------------------------------------------------------------

# Only the ports keep public names, so equiv_make pairs the outputs alone
# and no internal name can clash. Selections stay unbraced, since Tcl would
# hand a braced one to Yosys as a single pattern.
read_verilog $design
prep -flatten -top $top
yosys rename -hide w:* x:* %d c:*
yosys rename $top gold
design -stash gold

# ----------------------------------------------------------------------------
# Gate netlist
# ----------------------------------------------------------------------------

# Without -lib the cells are read with the logic of their functions, which
# flatten then puts in place of every instance.
foreach liberty [split $::env(JUDRO_LIBERTY) "\n"] {
    read_liberty [file normalize $liberty]
}
read_verilog $netlist
prep -flatten -top $top
select -assert-none t:* t:\$* %d
yosys rename -hide w:* x:* %d c:*
yosys rename $top gate
design -stash gate

# ----------------------------------------------------------------------------
# Proof
# ----------------------------------------------------------------------------

design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_induct
equiv_status -assert
