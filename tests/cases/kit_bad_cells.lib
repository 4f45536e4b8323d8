library ("kit_case_bad") {
    time_unit : "1ns";

    cell ("case_unclosed") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.1, 0.2");
                timing_type : "combinational";
            }
        }
    }
    cell ("case_extra_brace") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.1, 0.2");
                }
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("case_clash") {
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
                    index_1("0.0100000000, 1.2500000000");
                    index_2("0.0100000000, 1.5000000000");
                    values("0.1, 0.2", "0.3, 0.4");
                }
                timing_type : "hold_falling";
            }
        }
    }
    cell ("case_flat_index") {
        pin ("X") {
            timing () {
                related_pin : "A";
                cell_rise ("del_1_3") {
                    index_1("0.0100000000, 0.5000000000, 0.5000000000");
                    values("0.1, 0.2, 0.3");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("case_word_index") {
        pin ("X") {
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2") {
                    index_1("0.0100000000, fast");
                    values("0.1, 0.2");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("case_no_type") {
        pin ("X") {
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2") {
                    index_1("0.0100000000, 1.5000000000");
                    values("0.1, 0.2");
                }
            }
        }
    }
    cell ("case_no_index") {
        pin ("X") {
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2") {
                    values("0.1, 0.2");
                }
                timing_type : "combinational";
            }
        }
    }
    cell ("case_no_timing") {
        pin ("X") {
            direction : "output";
        }
    }
    cell ("case_twice") {
        area : 1.0;
    }
    cell ("case_twice") {
        area : 2.0;
    }
}
