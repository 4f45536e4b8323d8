# an arc that starts at an output pin
sky130_fd_sc_hd__lpflow_inputiso0p_1 {
    pg_pins {VPWR {pg_type primary_power voltage_name VPWR}}
    pins {A {direction input} X {direction output}}
    arcs {{related X pin X sense positive_unate type combinational class combinational side {}}}
}
