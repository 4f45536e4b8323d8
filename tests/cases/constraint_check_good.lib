/* The isolation latch with made-up constraint tables, every corner value different */
library ("constraint_check_good") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, pf);
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "SLEEP_B";
                timing_type : setup_falling;
                rise_constraint (constraint_3x4) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.6, 1.5");
                    values ("0.0142, 0.0731, 0.165, 0.3384", \
                        "-0.0215, 0.0402, 0.1318, 0.3049", \
                        "-0.061, 0.0015, 0.0933, 0.267");
                }
                fall_constraint (constraint_3x4) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.6, 1.5");
                    values ("0.0313, 0.0864, 0.1791, 0.3907", \
                        "-0.0046, 0.0528, 0.1452, 0.3562", \
                        "-0.0447, 0.0139, 0.1066, 0.3176");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : hold_falling;
                rise_constraint (constraint_3x4) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.6, 1.5");
                    values ("0.0061, -0.0493, -0.1402, -0.3311", \
                        "0.0418, -0.0158, -0.1071, -0.2977", \
                        "0.0806, 0.0227, -0.0688, -0.2594");
                }
                fall_constraint (constraint_3x4) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.2, 0.6, 1.5");
                    values ("-0.0102, -0.0627, -0.1548, -0.3629", \
                        "0.0251, -0.0295, -0.1213, -0.3296", \
                        "0.0639, 0.0091, -0.0829, -0.2911");
                }
            }
        }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_2x3) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0034, 0.162");
                    values ("0.12, 0.15, 1.1", \
                        "0.31, 0.34, 1.3");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_2x3) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0009, 0.0034, 0.162");
                    values ("0.2, 0.23, 1.2", \
                        "0.41, 0.44, 1.4");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : input;
            timing () {
                related_pin : "SLEEP_B";
                timing_type : min_pulse_width;
                related_output_pin : "Q";
                rise_constraint (constraint_4) {
                    index_1 ("0.01, 0.3, 0.9, 1.5");
                    values ("0.187, 0.412, 0.758, 1.093");
                }
            }
        }
    }
}
