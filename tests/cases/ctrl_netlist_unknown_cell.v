/* Test input: a cell that the cell library does not have (line 9). */
module bad(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire z;
  sg13g2_inv_1 u0 (.A(a), .Y(y));
  nokit_inv_1 u1 (.A(y), .Y(z));
endmodule
