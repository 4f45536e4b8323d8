/* One fault a cell, the cells named after their faults */
library ("leakage_bad") {
    leakage_power_unit : "1nW";
    cell ("garbled_value") {
        leakage_power () {
            when : "!A";
            value : 0.0056;
        }
        leakage_power () {
            when : "A";
            value : 0.0029nW;
        }
    }
    cell ("no_value") {
        leakage_power () {
            when : "!A";
            value : 0.0056;
        }
        leakage_power () {
            when : "A";
        }
    }
    cell ("zero_value") {
        leakage_power () {
            when : "!A";
            value : 0;
        }
    }
    cell ("negative_value") {
        leakage_power () {
            when : "!A";
            value : -0.0056;
        }
    }
    cell ("no_when") {
        leakage_power () {
            value : 0.0056;
        }
    }
    cell ("twice") {
        leakage_power () {
            when : "A";
            value : 0.0056;
        }
        leakage_power () {
            when : "A";
            value : 0.0029;
        }
    }
    cell ("no_groups") {
        area : 7.5072;
        cell_leakage_power : 0.00625;
    }
}
