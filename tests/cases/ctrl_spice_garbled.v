// Test netlist for tests/test_ctrl_spice.py: a line cut short (no ';' or ')').
module gaterail_ctrl(a, y);
  input a; output y;
  sg13g2_inv_1 u1 (.A(a), .Y(y)
endmodule
