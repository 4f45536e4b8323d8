/* Made-up tables for the dominance check, as the dominance corner ss_100C_1v60. Every table's corners differ. */

library ("forgedelay_ss_100C_1v60") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.6;
    nom_temperature : 100;
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_8") {
        pin ("A") {
            direction : input;
        }
        pin ("SLEEP") {
            direction : input;
        }
        pin ("X") {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_3x3) {
                    index_1 ("0.01, 1.2, 2");
                    index_2 ("0.001, 0.073, 0.2");
                    values ("0.08, 0.45, 0.9", \
                        "0.25, 0.7201, 1.1", \
                        "0.4, 0.85, 1.3");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 1.2, 2");
                    index_2 ("0.001, 0.073, 0.2");
                    values ("0.075, 0.4, 0.82", \
                        "0.22, 0.6, 0.98", \
                        "0.36, 0.77, 1.2");
                }
                rise_transition (delay_3x3) {
                    index_1 ("0.01, 1.2, 2");
                    index_2 ("0.001, 0.073, 0.2");
                    values ("0.019, 0.47, 0.95", \
                        "0.105, 0.58, 1.05", \
                        "0.16, 0.66, 1.12");
                }
                fall_transition (delay_3x3) {
                    index_1 ("0.01, 1.2, 2");
                    index_2 ("0.001, 0.073, 0.2");
                    values ("0.016, 0.34, 0.7", \
                        "0.091, 0.42, 0.78", \
                        "0.13, 0.49, 0.85");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A";
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.1");
                    values ("0.196, 0.702", \
                        "0.377, 0.903");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.1");
                    values ("0.144, 0.512", \
                        "0.305, 0.688");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "SLEEP_B";
                timing_type : setup_falling;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.0101, 0.3301", \
                        "-0.0655, 0.279");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.0402, 0.3811", \
                        "-0.0502, 0.3101");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : hold_falling;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.0101, -0.2152", \
                        "0.0466, -0.1751");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.0093, -0.2501", \
                        "0.0358, -0.2037");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : input;
            timing () {
                related_pin : "SLEEP_B";
                timing_type : min_pulse_width;
                related_output_pin : "Q";
                rise_constraint (constraint_3) {
                    index_1 ("0.01, 0.9, 1.5");
                    values ("0.181, 0.741, 1.0851");
                }
            }
        }
        pin ("Q") {
            direction : output;
        }
    }
}
