# a latch constraint of a timing type that has no search
sky130_fd_sc_hd__lpflow_inputisolatch_1 {
    latch {names {IQ IQ_N} data_in D enable SLEEP_B}
    pg_pins {VPWR {pg_type primary_power voltage_name VPWR}}
    pins {D {direction input} SLEEP_B {direction input} Q {direction output}}
    constraints {{pin D related SLEEP_B type recovery_rising class setup}}
}
