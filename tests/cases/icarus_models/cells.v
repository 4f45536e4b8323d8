// Stand-in cell models for the Icarus tests, written by hand until forgedelay verilog writes the real ones
`timescale 1ns/1ps
module sky130_fd_sc_hd__lpflow_inputiso0p_1 (X, A, SLEEP);
  output X; input A, SLEEP;
  and (X, A, sleep_n); not (sleep_n, SLEEP);
  specify
    (A => X) = (0.1, 0.1);
    if (A) (SLEEP => X) = (0.1, 0.1);
  endspecify
endmodule
module sky130_fd_sc_hd__lpflow_isobufsrc_8 (X, A, SLEEP);
  output X; input A, SLEEP;
  and (X, A, sleep_n); not (sleep_n, SLEEP);
  specify
    (A => X) = (0.1, 0.1);
    if (A) (SLEEP => X) = (0.1, 0.1);
  endspecify
endmodule
module sky130_fd_sc_hd__lpflow_inputiso1n_1 (X, A, SLEEP_B);
  output X; input A, SLEEP_B;
  or (X, A, sleep); not (sleep, SLEEP_B);
  specify
    (A => X) = (0.1, 0.1);
    if (!A) (SLEEP_B => X) = (0.1, 0.1);
  endspecify
endmodule
module sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 (X, A);
  output X; input A;
  buf (X, A);
  specify
    (A => X) = (0.1, 0.1);
  endspecify
endmodule
module sky130_fd_sc_hd__lpflow_clkbufkapwr_2 (X, A);
  output X; input A;
  buf (X, A);
  specify
    (A => X) = (0.1, 0.1);
  endspecify
endmodule
primitive latch_p (q, d, e);
  output q; reg q; input d, e;
  table
  // d e : q : q+
     1 1 : ? : 1;
     0 1 : ? : 0;
     ? 0 : ? : -;
     * 0 : ? : -;
  endtable
endprimitive
module sky130_fd_sc_hd__lpflow_inputisolatch_1 (Q, D, SLEEP_B);
  output Q; input D, SLEEP_B;
  latch_p (Q, D, SLEEP_B);
  specify
    (D => Q) = (0.1, 0.1);
    (posedge SLEEP_B => (Q +: D)) = (0.1, 0.1);
    $setup(posedge D, negedge SLEEP_B, 0.0);
    $setup(negedge D, negedge SLEEP_B, 0.0);
    $hold(negedge SLEEP_B, posedge D, 0.0);
    $hold(negedge SLEEP_B, negedge D, 0.0);
  endspecify
endmodule
