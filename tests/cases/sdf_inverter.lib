/* ----------------------------------------------------------------------------
 * sdf_inverter.lib  One-inverter fixture library for SDF lookup tests
 * ----------------------------------------------------------------------------
 * The values are made up for tests. No table is a plane, so a lookup between
 * grid points depends on all four corners around it. Every table repeats the
 * indices of its template, as the written libraries do. */

library (sdf_inverter) {
    delay_model              : table_lookup;
    time_unit                : "1ns";
    voltage_unit             : "1V";
    current_unit             : "1mA";
    leakage_power_unit       : "1nW";
    pulling_resistance_unit  : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process              : 1.0;
    nom_voltage              : 1.8;
    nom_temperature          : 25.0;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;

    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 0.5");
        index_2 ("0.001, 0.01, 0.05");
    }

    cell (sdf_inv) {
        area : 4.0;
        pin (A) {
            direction   : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function  : "!A";
            timing () {
                related_pin  : "A";
                timing_sense : negative_unate;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.020, 0.045, 0.140", \
                            "0.035, 0.062, 0.165", \
                            "0.090, 0.125, 0.240");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.016, 0.038, 0.112", \
                            "0.029, 0.054, 0.131", \
                            "0.071, 0.103, 0.197");
                }
                rise_transition (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.018, 0.070, 0.300", \
                            "0.040, 0.085, 0.320", \
                            "0.120, 0.160, 0.390");
                }
                fall_transition (delay_3x3) {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.014, 0.052, 0.220", \
                            "0.033, 0.066, 0.238", \
                            "0.095, 0.124, 0.291");
                }
            }
        }
    }
}
