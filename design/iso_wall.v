// Isolation wall test design
//
// The isolation cells, the level shifters and the always-on buffers are
// placed by hand, as a power-intent flow places them, because two of the
// cells share one function and no mapper can choose between them. The latch
// is Yosys's own positive latch cell, which dfflibmap maps to
// lpflow_inputisolatch_1.
module iso_wall (
    input  sleep,
    input  sleep_n,
    input  data0,
    input  data1,
    input  data2,
    input  data3,
    input  data4,
    input  data5,
    output held0,
    output held1,
    output held2,
    output held4,
    output shifted,
    output shifted5,
    output captured
);
    wire sleep_buf;
    wire sleep_n_buf;
    wire wall3;
    wire wall5;
    wire shifted2;

    // Enable buffers on the always-on supply
    sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u_sleep_buf (.A(sleep), .X(sleep_buf));
    sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u_sleep_n_buf (.A(sleep_n), .X(sleep_n_buf));

    // Isolation wall
    sky130_fd_sc_hd__lpflow_inputiso0p_1 u_iso0 (.A(data0), .SLEEP(sleep_buf), .X(held0));
    sky130_fd_sc_hd__lpflow_inputiso1n_1 u_iso1 (.A(data1), .SLEEP_B(sleep_n_buf), .X(held1));
    sky130_fd_sc_hd__lpflow_isobufsrc_8 u_iso2 (.A(data2), .SLEEP(sleep_buf), .X(held2));
    sky130_fd_sc_hd__lpflow_inputiso0p_1 u_iso3 (.A(data3), .SLEEP(sleep_buf), .X(wall3));
    sky130_fd_sc_hd__lpflow_inputiso1n_1 u_iso4 (.A(data4), .SLEEP_B(sleep_n_buf), .X(held4));
    sky130_fd_sc_hd__lpflow_isobufsrc_8 u_iso5 (.A(data5), .SLEEP(sleep_buf), .X(wall5));

    // Level shifters into the always-on domain
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 u_shift2 (.A(held2), .X(shifted2));
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 u_shift3 (.A(wall3), .X(shifted));
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 u_shift5 (.A(wall5), .X(shifted5));

    // Latch, open while sleep_n is high
    \$_DLATCH_P_ u_latch (.E(sleep_n_buf), .D(shifted2), .Q(captured));
endmodule
