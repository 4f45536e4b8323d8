module sta_wall (clk, d, a, q, x);
  input clk, d, a;
  output q, x;
  wire sleep_b, data;
  sky130_fd_sc_hd__lpflow_clkbufkapwr_2 u_buf (.A(clk), .X(sleep_b));
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 u_shift (.A(d), .X(data));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u_latch (.D(data), .SLEEP_B(sleep_b), .Q(q));
  sky130_fd_sc_hd__lpflow_isobufsrc_8 u_iso (.A(a), .SLEEP(sleep_b), .X(x));
endmodule
