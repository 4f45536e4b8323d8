/* Made-up tables for the dominance check, as the dominance corner ss_100C_1v60, with a table that lies outside the max corner grid. Every table's corners differ. */

library ("forgedelay_ss_100C_1v60") {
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
    nom_temperature : 100;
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
                cell_rise (delay_2x2) {
                    index_1 ("1.7, 2.2");
                    index_2 ("0.001, 0.073");
                    values ("0.41, 0.83", \
                        "0.46, 0.91");
                }
            }
        }
    }
}
