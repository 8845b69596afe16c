// Test netlist for tests/test_ctrl_spice.py: a cell that the kit does not have.
module gaterail_ctrl(a, y);
  input a; output y;
  nokit_inv_1 u1 (.A(a), .Y(y));
endmodule
