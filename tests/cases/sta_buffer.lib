/* ----------------------------------------------------------------------------
 * sta_buffer.lib  One-buffer fixture library for log tests
 * ----------------------------------------------------------------------------
 * The table values are round numbers for tests, not measured figures. */

library (sta_buffer) {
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

    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.0");
        index_2 ("0.001, 0.1");
    }

    cell (sta_buf) {
        area : 4.0;
        pin (A) {
            direction   : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function  : "A";
            timing () {
                related_pin  : "A";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) {
                    values ("0.02, 0.40", "0.10, 0.50");
                }
                cell_fall (delay_2x2) {
                    values ("0.02, 0.30", "0.10, 0.40");
                }
                rise_transition (delay_2x2) {
                    values ("0.02, 0.80", "0.10, 0.90");
                }
                fall_transition (delay_2x2) {
                    values ("0.02, 0.60", "0.10, 0.70");
                }
            }
        }
    }
}
