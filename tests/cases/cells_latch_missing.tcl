# a setup constraint on a cell that has no latch
sky130_fd_sc_hd__lpflow_inputiso0p_1 {
    pg_pins {VPWR {pg_type primary_power voltage_name VPWR}}
    pins {A {direction input} SLEEP {direction input} X {direction output}}
    constraints {{pin A related SLEEP type setup_falling class setup}}
}
