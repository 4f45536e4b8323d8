library ("kit_case_clash") {
    time_unit : "1ns";

    cell ("case_setup_twice") {
        pin ("D") {
            timing () {
                related_pin : "EN";
                rise_constraint ("vio_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                timing_type : "setup_falling";
            }
            timing () {
                related_pin : "EN";
                rise_constraint ("vio_2_2") {
                    index_1("0.0200000000, 1.5000000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                timing_type : "setup_falling";
            }
        }
    }
    cell ("case_when_twice") {
        pin ("X") {
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                timing_type : "combinational";
            }
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.2000000000");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                timing_type : "combinational";
            }
        }
    }
}
