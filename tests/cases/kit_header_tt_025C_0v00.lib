/* Header alone of a sky130_fd_sc_hd corner that the kit does not ship, placed
   beside the kit's libraries by the tests of points and shipped supplies. */
library ("sky130_fd_sc_hd__tt_025C_0v00") {
    technology("cmos");
    delay_model : "table_lookup";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 0.0000000000;
    default_operating_conditions : "tt_025C_0v00";
    operating_conditions ("tt_025C_0v00") {
        voltage : 0.0000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
}
