/* Test input of tests/compare.test: the written library with a short row */
library ("compare_current") {
    cell ("cmp_buf") {
        leakage_power () {
            when : "A";
            value : 0.0019;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00102;
            rise_capacitance : 0.00101;
            fall_capacitance : 0.00103;
        }
        pin ("X") {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (delay_3x2) {
                    index_1 ("0.1, 0.3, 0.5");
                    index_2 ("0.01, 0.05");
                    values ("0.100, 0.2005", \
                        "0.2011", \
                        "0.3016, 0.4019");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.01, 0.05");
                    values ("0.01021, 0.020", \
                        "0.030, 0.040");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.1, 0.5");
                    index_2 ("0.01, 0.05");
                    values ("0.05, 0.06", "0.07, 0.08");
                }
            }
        }
    }
}
