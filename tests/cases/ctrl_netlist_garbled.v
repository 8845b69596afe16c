/* Test input: a connection list with a missing comma (line 7). */
module bad(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_inv_1 u0 (.A(a) .Y(y));
endmodule
