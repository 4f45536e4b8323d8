# garbled on purpose: an unbalanced brace
sky130_fd_sc_hd__lpflow_inputiso0p_1 {
    pins {A {direction input}
