// Test netlist for tests/test_ctrl_spice.py: two ports joined by an assign.
module gaterail_ctrl(a, y, z);
  input a; output y; output z;
  sg13g2_inv_1 u1 (.A(a), .Y(y));
  assign z = y;
endmodule
