/* One fault a latch cell, the cells named after their faults */
library ("constraint_check_bad") {
    cell ("missing_table") {
        pin ("D") {
            timing () {
                related_pin : "SLEEP_B";
                timing_type : setup_falling;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.014, 0.338", "-0.061, 0.267");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.031, 0.391", "-0.045, 0.318");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : hold_falling;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.006, -0.331", "0.081, -0.259");
                }
            }
        }
    }
    cell ("short_row") {
        pin ("D") {
            timing () {
                related_pin : "SLEEP_B";
                timing_type : setup_falling;
                rise_constraint (constraint_3x3) {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.014, 0.15, 0.338", "-0.021, 0.304", "-0.061, 0.09, 0.267");
                }
            }
        }
    }
    cell ("word") {
        pin ("D") {
            timing () {
                related_pin : "SLEEP_B";
                timing_type : setup_falling;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.014, slow", "-0.061, 0.267");
                }
            }
        }
    }
    cell ("no_index") {
        pin ("D") {
            timing () {
                related_pin : "SLEEP_B";
                timing_type : setup_falling;
                rise_constraint (constraint_2x2) {
                    index_2 ("0.01, 1.5");
                    values ("0.014, 0.338", "-0.061, 0.267");
                }
            }
        }
    }
}
