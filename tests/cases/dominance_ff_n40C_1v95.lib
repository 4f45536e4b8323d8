/* Made-up tables for the dominance check, as the min corner. Every table's corners differ. */

library ("forgedelay_ff_n40C_1v95") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 1.95;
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
                    index_1 ("0.01, 0.5, 2.5");
                    index_2 ("0.0005, 0.01, 0.3");
                    values ("0.061, 0.082, 0.711", \
                        "0.098, 0.121, 0.762", \
                        "0.231, 0.262, 0.934");
                }
                cell_fall (delay_3x3) {
                    index_1 ("0.01, 0.5, 2.5");
                    index_2 ("0.0005, 0.01, 0.3");
                    values ("0.052, 0.071, 0.602", \
                        "0.087, 0.108, 0.655", \
                        "0.205, 0.229, 0.817");
                }
                rise_transition (delay_3x3) {
                    index_1 ("0.01, 0.5, 2.5");
                    index_2 ("0.0005, 0.01, 0.3");
                    values ("0.012, 0.041, 0.731", \
                        "0.034, 0.062, 0.768", \
                        "0.101, 0.121, 0.845");
                }
                fall_transition (delay_3x3) {
                    index_1 ("0.01, 0.5, 2.5");
                    index_2 ("0.0005, 0.01, 0.3");
                    values ("0.009, 0.033, 0.552", \
                        "0.031, 0.052, 0.583", \
                        "0.089, 0.106, 0.641");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A";
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.101, 0.601", \
                        "0.255, 0.777");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.071, 0.401", \
                        "0.198, 0.532");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.031, 0.611", \
                        "0.092, 0.655");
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
                    values ("0.0091, 0.2113", \
                        "-0.0402, 0.1705");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.0205, 0.2478", \
                        "-0.0296, 0.2014");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : hold_falling;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.0032, -0.2101", \
                        "0.0511, -0.1702");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("-0.0121, -0.2433", \
                        "0.0402, -0.1988");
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
                    values ("0.121, 0.493, 0.712");
                }
            }
        }
        pin ("Q") {
            direction : output;
        }
    }
}
