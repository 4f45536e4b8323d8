/* Test input of tests/compare.test: the previous library */
library ("compare_previous") {
    cell ("cmp_buf") {
        leakage_power () {
            when : "A";
            value : 0.002;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.001;
            rise_capacitance : 0.001;
            fall_capacitance : 0.001;
        }
        pin ("X") {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.01, 0.05");
                    values ("0.100, 0.200", \
                        "0.300, 0.400");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.01, 0.05");
                    values ("0.010, 0.020", \
                        "0.030, 0.040");
                }
            }
        }
    }
    cell ("cmp_gone") {
        leakage_power () {
            when : "A";
            value : 0.001;
        }
        pin ("X") {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (delay_2x2) {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.01, 0.05");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
}
