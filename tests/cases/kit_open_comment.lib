library ("kit_case_typical") {
    define(violation_delay_degrade_pct,timing,string);
    /* Units as the kit writes them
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
}
