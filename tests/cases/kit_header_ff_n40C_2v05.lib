/* Header alone of a sky130_fd_sc_hd corner that the kit does not ship, placed
   beside the kit's libraries by the tests of points and shipped supplies. */
library ("sky130_fd_sc_hd__ff_n40C_2v05") {
    technology("cmos");
    delay_model : "table_lookup";
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 2.0500000000;
    default_operating_conditions : "ff_n40C_2v05";
    operating_conditions ("ff_n40C_2v05") {
        voltage : 2.0500000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "balanced_tree";
    }
}
