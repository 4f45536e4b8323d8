/* Small tt library for the Verilog writer's tests, every table corner different */
library ("forgedelay_tt_025C_1v80") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    default_max_transition : 1.5;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template (delay_3x4) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    lu_table_template (delay_4x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    lu_table_template (load_first_4x3) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    lu_table_template (constraint_3x4) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    lu_table_template (constraint_4x3) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    lu_table_template (constraint_3) {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }

    cell ("sky130_fd_sc_hd__lpflow_inputiso1n_1") {
        area : 7.5;
        pin ("A") {
            direction : input;
            capacitance : 0.0017;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0016;
        }
        pin ("SLEEP_B") {
            direction : input;
            capacitance : 0.0015;
            rise_capacitance : 0.0016;
            fall_capacitance : 0.0014;
        }
        pin ("X") {
            direction : output;
            function : "(A|!SLEEP_B)";
            max_capacitance : 0.15;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_3x4) {
                    index_1 ("0.01, 0.1, 0.9");
                    index_2 ("0.0005, 0.004, 0.02, 0.15");
                    values ("0.1010, 0.1080, 0.1150, 0.1220", \
                        "0.1310, 0.1381, 0.1452, 0.1523", \
                        "0.1610, 0.1682, 0.1754, 0.1826");
                }
                cell_fall (delay_3x4) {
                    index_1 ("0.01, 0.1, 0.9");
                    index_2 ("0.0005, 0.004, 0.02, 0.15");
                    values ("0.2030, 0.2140, 0.2250, 0.2360", \
                        "0.2530, 0.2641, 0.2752, 0.2863", \
                        "0.3030, 0.3142, 0.3254, 0.3366");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "!A";
                sdf_cond : "!A";
                cell_rise (delay_3x4) {
                    index_1 ("0.01, 0.1, 0.9");
                    index_2 ("0.0005, 0.004, 0.02, 0.15");
                    values ("0.1510, 0.1600, 0.1690, 0.1780", \
                        "0.1910, 0.2001, 0.2092, 0.2183", \
                        "0.2310, 0.2402, 0.2494, 0.2586");
                }
                cell_fall (load_first_4x3) {
                    index_1 ("0.0005, 0.004, 0.02, 0.15");
                    index_2 ("0.01, 0.1, 0.9");
                    values ("0.2520, 0.3120, 0.3720", \
                        "0.2650, 0.3251, 0.3852", \
                        "0.2780, 0.3382, 0.3984", \
                        "0.2910, 0.3513, 0.4116");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        area : 16.3;
        pin ("D") {
            direction : input;
            capacitance : 0.0017;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0016;
            timing () {
                related_pin : "SLEEP_B";
                timing_type : setup_falling;
                rise_constraint (constraint_3x4) {
                    index_1 ("0.01, 0.1, 0.9");
                    index_2 ("0.02, 0.15, 0.6, 1.4");
                    values ("-0.0710, -0.0540, -0.0370, -0.0200", \
                        "-0.0210, -0.0039, -0.0001, 0.0303", \
                        "0.0290, 0.0462, 0.0634, 0.0806");
                }
                fall_constraint (constraint_4x3) {
                    index_1 ("0.01, 0.08, 0.3, 1.2");
                    index_2 ("0.02, 0.2, 1");
                    values ("0.1210, 0.1400, 0.1590", \
                        "0.1810, 0.2001, 0.2192", \
                        "0.2410, 0.2602, 0.2794", \
                        "0.3010, 0.3203, 0.3396");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : hold_falling;
                rise_constraint (constraint_3x4) {
                    index_1 ("0.01, 0.1, 0.9");
                    index_2 ("0.02, 0.15, 0.6, 1.4");
                    values ("0.0310, 0.0440, 0.0570, 0.0700", \
                        "0.0510, 0.0641, 0.0772, 0.0903", \
                        "0.0710, 0.0842, 0.0974, 0.1106");
                }
                fall_constraint (constraint_4x3) {
                    index_1 ("0.01, 0.08, 0.3, 1.2");
                    index_2 ("0.02, 0.2, 1");
                    values ("-0.0610, -0.0530, -0.0450", \
                        "-0.0450, -0.0369, -0.0288", \
                        "-0.0290, -0.0123, -0.0126", \
                        "-0.0130, -0.0047, 0.0036");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : input;
            capacitance : 0.0019;
            rise_capacitance : 0.0020;
            fall_capacitance : 0.0018;
            clock : true;
            timing () {
                related_pin : "SLEEP_B";
                timing_type : min_pulse_width;
                rise_constraint (constraint_3) {
                    index_1 ("0.01, 0.1, 0.9");
                    values ("0.2100, 0.2300, 0.3100");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.08;
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_4x3) {
                    index_1 ("0.01, 0.08, 0.3, 1.2");
                    index_2 ("0.001, 0.01, 0.08");
                    values ("0.1710, 0.1830, 0.1950", \
                        "0.2160, 0.2281, 0.2402", \
                        "0.2610, 0.2732, 0.2854", \
                        "0.3060, 0.3183, 0.3306");
                }
                cell_fall (delay_4x3) {
                    index_1 ("0.01, 0.08, 0.3, 1.2");
                    index_2 ("0.001, 0.01, 0.08");
                    values ("0.2910, 0.3050, 0.3190", \
                        "0.3460, 0.3601, 0.3742", \
                        "0.4010, 0.4152, 0.4294", \
                        "0.4560, 0.4703, 0.4846");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_3x4) {
                    index_1 ("0.01, 0.1, 0.9");
                    index_2 ("0.0005, 0.004, 0.02, 0.15");
                    values ("0.2210, 0.2360, 0.2510, 0.2660", \
                        "0.2560, 0.2711, 0.2862, 0.3013", \
                        "0.2910, 0.3062, 0.3214, 0.3366");
                }
                cell_fall (delay_3x4) {
                    index_1 ("0.01, 0.1, 0.9");
                    index_2 ("0.0005, 0.004, 0.02, 0.15");
                    values ("0.3310, 0.3490, 0.3670, 0.3850", \
                        "0.3960, 0.4141, 0.4322, 0.4503", \
                        "0.4610, 0.4792, 0.4974, 0.5156");
                }
            }
        }
    }
}
