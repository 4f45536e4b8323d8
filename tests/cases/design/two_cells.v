/* Hand-written netlist in the form Yosys writes */
module pair(a, sleep, x);
  input a;
  wire a;
  input sleep;
  wire sleep;
  output x;
  wire x;
  wire mid;
  sky130_fd_sc_hd__lpflow_inputiso0p_1 u_first (
    .A(a),
    .SLEEP(sleep),
    .X(mid)
  );
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 u_second (
    .A(mid),
    .X(x)
  );
endmodule
