/* Made-up tables for the dominance check, as the max corner. Every table's corners differ. */

library ("forgedelay_ss_n40C_1v60") {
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
    nom_temperature : -40;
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
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.101, 0.152, 0.644", \
                        "0.187, 0.241, 0.738", \
                        "0.322, 0.389, 0.902");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.091, 0.137, 0.561", \
                        "0.162, 0.214, 0.655", \
                        "0.287, 0.341, 0.811");
                }
                rise_transition (delay_3x3) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.021, 0.083, 0.712", \
                        "0.065, 0.121, 0.748", \
                        "0.139, 0.187, 0.803");
                }
                fall_transition (delay_3x3) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.018, 0.064, 0.513", \
                        "0.059, 0.097, 0.552", \
                        "0.118, 0.158, 0.619");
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
                    values ("0.211, 0.733", \
                        "0.402, 0.951");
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
                    values ("0.0142, 0.3384", \
                        "-0.061, 0.267");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.0313, 0.3907", \
                        "-0.0447, 0.3176");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : hold_falling;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.0061, -0.3311", \
                        "0.0806, -0.2594");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.0102, -0.3629", \
                        "0.0639, -0.2911");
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
                    values ("0.187, 0.758, 1.093");
                }
            }
        }
        pin ("Q") {
            direction : output;
        }
    }
}
