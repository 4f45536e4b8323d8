/* The B to X arc has a when but no sdf_cond */
library ("forgedelay_case_tt") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    default_max_transition : 1.5;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template (load_first_3x3) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template (pulse_3) {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }

    cell ("case_and2") {
        area : 5.5;
        pin ("A") {
            direction : input;
            capacitance : 0.0015;
            rise_capacitance : 0.0016;
            fall_capacitance : 0.0014;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0021;
            rise_capacitance : 0.0022;
            fall_capacitance : 0.0020;
            clock : true;
            timing () {
                related_pin : "B";
                timing_type : min_pulse_width;
                rise_constraint (pulse_3) {
                    index_1 ("0.1, 0.3, 0.7");
                    values ("0.2, 0.25, 0.4");
                }
            }
        }
        pin ("X") {
            direction : output;
            function : "(A&B)";
            max_capacitance : 0.07;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (delay_3x3) {
                    index_1 ("0.1, 0.3, 0.7");
                    index_2 ("0.01, 0.03, 0.07");
                    values ("0.10, 0.14, 0.22", \
                        "0.16, 0.21, 0.31", \
                        "0.25, 0.32, 0.47");
                }
                cell_fall (load_first_3x3) {
                    index_1 ("0.01, 0.03, 0.07");
                    index_2 ("0.1, 0.3, 0.7");
                    values ("0.10, 0.16, 0.25", \
                        "0.14, 0.21, 0.32", \
                        "0.22, 0.31, 0.47");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "A";
                cell_rise (delay_3x3) {
                    index_1 ("0.1, 0.3, 0.7");
                    index_2 ("0.01, 0.03, 0.07");
                    values ("0.11, 0.15, 0.23", \
                        "0.17, 0.22, 0.32", \
                        "0.26, 0.33, 0.48");
                }
            }
        }
    }
}
