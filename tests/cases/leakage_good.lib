/* Leakage of two cells as forgedelay liberty writes it, with other groups between them */
library ("leakage_case") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__lpflow_inputiso0p_1") {
        area : 7.5072;
        cell_leakage_power : 0.00625;
        leakage_power () {
            when : "!A&!SLEEP";
            value : 0.0029;
        }
        leakage_power () {
            when : "!A&SLEEP";
            value : 0.0069;
        }
        pg_pin ("VPWR") {
            voltage_name : "VPWR";
            pg_type : primary_power;
        }
        leakage_power () {
            when : "A&!SLEEP";
            value : 8.25e-3;
        }
        leakage_power () {
            when : "A&SLEEP";
            value : 0.0069;
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
        area : 8.7584;
        leakage_power () {
            when : "!A";
            value : 0.0056;
        }
        leakage_power () {
            when : "A";
            value : 0.0029;
        }
    }
}
