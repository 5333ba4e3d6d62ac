# ----------------------------------------------------------------------------
# map.tcl  Yosys mapping of one design onto one Liberty
# ----------------------------------------------------------------------------
# Run as yosys -c map.tcl with JUDRO_DESIGN, JUDRO_TOP, JUDRO_LIBERTY and
# JUDRO_NETLIST set, and with TMPDIR=/tmp because abc hangs on a long TMPDIR
# when TERM is unset.

yosys -import

set design  [file normalize $::env(JUDRO_DESIGN)]
set top     $::env(JUDRO_TOP)
set liberty [file normalize $::env(JUDRO_LIBERTY)]
set netlist [file normalize $::env(JUDRO_NETLIST)]
set folder  [file dirname $netlist]

# The default abc script ends in &nf, which crashes on a library without a
# buffer, so the delay mapper map is used instead.
set script "+strash;dc2;dch,-f;map;topo"

# ----------------------------------------------------------------------------
# Design and cells
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_verilog $design

# ----------------------------------------------------------------------------
# Two-input NAND stand-in
# ----------------------------------------------------------------------------
# abc cannot map without a two-input AND, NAND, OR or NOR. When the library
# has none, abc is also given a judro_nand2_pair cell, which is then replaced
# by nand4_1 with its inputs tied in pairs. Its flat 0.1 ns delay only steers
# abc, because OpenSTA times the nand4_1 that takes its place.

set handle [open $liberty]
set text   [read $handle]
close $handle

set abc_libraries [list -liberty $liberty]
set pair_map      ""
if {![regexp {cell\s*\(\s*"?\w+__n?(and|or)2_[0-9]+"?\s*\)} $text]} {
    if {![regexp -indices {cell\s*\(\s*"?(\w+__nand4_1)"?\s*\)} $text -> place]} {
        error "$liberty holds neither a two-input NAND, AND, OR, NOR nor nand4_1"
    }
    set nand4 [string range $text {*}$place]
    regexp -start [lindex $place 0] {area\s*:\s*([0-9.eE+-]+)} $text -> area

    set pair_liberty [file join $folder judro_nand2_pair.lib]
    set handle [open $pair_liberty w]
    puts $handle [string map [list AREA $area] {library (judro_nand2_pair) {
    delay_model          : table_lookup;
    time_unit            : "1ns";
    voltage_unit         : "1V";
    current_unit         : "1mA";
    capacitive_load_unit (1, pf);
    lu_table_template (flat) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1");
        index_2 ("0.01");
    }
    cell (judro_nand2_pair) {
        area : AREA;
        pin (A) { direction : input; capacitance : 0.005; }
        pin (B) { direction : input; capacitance : 0.005; }
        pin (Y) {
            direction       : output;
            function        : "!(A&B)";
            max_capacitance : 0.1;
            timing () {
                related_pin     : "A";
                timing_sense    : negative_unate;
                cell_rise       (flat) { values ("0.1"); }
                cell_fall       (flat) { values ("0.1"); }
                rise_transition (flat) { values ("0.1"); }
                fall_transition (flat) { values ("0.1"); }
            }
            timing () {
                related_pin     : "B";
                timing_sense    : negative_unate;
                cell_rise       (flat) { values ("0.1"); }
                cell_fall       (flat) { values ("0.1"); }
                rise_transition (flat) { values ("0.1"); }
                fall_transition (flat) { values ("0.1"); }
            }
        }
    }
}}]
    close $handle

    set pair_map [file join $folder judro_nand2_pair.v]
    set handle [open $pair_map w]
    puts $handle "module judro_nand2_pair (input A, input B, output Y);"
    puts $handle "    $nand4 _TECHMAP_REPLACE_ (.A(A), .B(A), .C(B), .D(B), .Y(Y));"
    puts $handle "endmodule"
    close $handle

    read_liberty -lib $pair_liberty
    lappend abc_libraries -liberty $pair_liberty
}

# ----------------------------------------------------------------------------
# Synthesis and mapping
# ----------------------------------------------------------------------------

synth -top $top -flatten
abc {*}$abc_libraries -script $script
if {$pair_map ne ""} {
    techmap -map $pair_map
}
opt_clean

# ----------------------------------------------------------------------------
# Checks and netlist
# ----------------------------------------------------------------------------

check -assert
select -assert-none {t:$* t:$scopeinfo %d}
stat -liberty $liberty
write_verilog -noattr $netlist
