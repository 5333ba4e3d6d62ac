/* ----------------------------------------------------------------------------
 * libcheck_nand2.lib  Two-by-two nand2_1 fixture for library checks
 * ----------------------------------------------------------------------------
 * The table values are round numbers for tests, not measured figures. The
 * largest written transitions at max_capacitance are 1.41 (A) and 1.47 (B),
 * both rising. */

library ("libcheck_nand2") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    default_max_transition : 1.5;
    slew_derate_from_library : 1;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    driver_model : "ramp";
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    voltage_map (VPB, 1.8);
    voltage_map (VPWR, 1.8);
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            when : "!A&!B";
            value : 0.0011;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0022;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0033;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0044;
        }
        pin ("A") {
            direction : input;
        }
        pin ("B") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(!A) | (!B)";
            max_capacitance : 0.05;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.02, 0.4", "0.3, 0.7");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.03, 1.2", "0.2, 1.41");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.2", "0.1, 0.3");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.02, 0.5", "0.1, 0.61");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.011, 0.012", "0.013, 0.014");
                }
                fall_power (energy_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.021, 0.022", "0.023, 0.024");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.02, 0.4", "0.3, 0.7");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.03, 1.2", "0.2, 1.47");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.01, 0.2", "0.1, 0.3");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.02, 0.5", "0.1, 0.63");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.031, 0.032", "0.033, 0.034");
                }
                fall_power (energy_template) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.05");
                    values ("0.041, 0.042", "0.043, 0.044");
                }
            }
        }
    }
}
