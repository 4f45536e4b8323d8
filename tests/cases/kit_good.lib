library ("kit_case_typical") {
    define(violation_delay_degrade_pct,timing,string);
    /* Units as the kit writes them */
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.2500000000;
    default_operating_conditions : "case_typical";
    operating_conditions ("case_slow") {
        voltage : 1.5000000000;
        process : 1.0000000000;
        temperature : -40.000000000;
        tree_type : "worst_case_tree";
    }
    operating_conditions ("case_typical") {
        voltage : 1.7000000000;
        process : 1.0000000000;
        temperature : 30.000000000;
        tree_type : "balanced_tree";
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0200000000, 0.6000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0166666667, 0.0333333333", \
            "0.0000000000, 0.5000000000, 1.0000000000");
    }
    voltage_map("VPWR", 1.7000000000);
    voltage_map("KAPWR", 1.6500000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 55.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 30.000000000;
    nom_voltage : 1.7000000000;
    output_threshold_pct_fall : 40.000000000;
    output_threshold_pct_rise : 60.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_upper_threshold_pct_fall : 90.000000000;
    slew_upper_threshold_pct_rise : 70.000000000;

    cell ("case_buffer") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.9000000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000");
                }
            }
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, \
                        1.2500000000");
                    index_2("0.0005000000, 0.0100000000, 0.2000000000");
                    values("0.1, 0.2, 0.3", "0.4, 0.5, 0.6");
                }
                cell_fall ("del_1_2_3") {
                    index_1("0.0200000000, 1.0000000000");
                    index_2("0.0010000000, 0.0200000000, 0.3000000000");
                    values("0.1, 0.2, 0.3", "0.4, 0.5, 0.6");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                violation_delay_degrade_pct : 12.500000000;
            }
            timing () {
                rise_transition ("tran_1_3") {
                    index_1("0.0300000000, 0.3000000000, 3.0000000000");
                    values("0.1, 0.2, 0.3");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A";
            }
        }
    }
    cell ("case_latch") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "EN";
                rise_constraint ("vio_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                timing_type : "setup_falling";
                violation_delay_degrade_pct : 20.000000000;
            }
            timing () {
                related_pin : "EN";
                rise_constraint ("vio_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("EN") {
            direction : "input";
            timing () {
                related_pin : "EN";
                rise_constraint ("constraint_2") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.1, 0.2");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "D EN";
                cell_rise ("del_1_2") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.1, 0.2");
                }
                fall_transition ("scalar") {
                    values("0.0000000000");
                }
                timing_type : "combinational";
            }
        }
    }

}
