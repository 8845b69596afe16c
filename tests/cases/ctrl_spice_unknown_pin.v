// Test netlist for tests/test_ctrl_spice.py: a pin (Z) that sg13g2_inv_1 does not have.
module gaterail_ctrl(a, y);
  input a; output y;
  sg13g2_inv_1 u1 (.A(a), .Z(y));
endmodule
