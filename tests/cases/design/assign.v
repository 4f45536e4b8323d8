module pair(a, x);
  input a;
  wire a;
  output x;
  wire x;
  assign x = a;
endmodule
