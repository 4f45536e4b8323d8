# a latch that names no data input
sky130_fd_sc_hd__lpflow_inputisolatch_1 {
    latch {names {IQ IQ_N} enable SLEEP_B}
    pg_pins {VPWR {pg_type primary_power voltage_name VPWR}}
    pins {D {direction input} SLEEP_B {direction input} Q {direction output}}
}
