// Test netlist for tests/test_ctrl_spice.py: input pin B of u1 left open.
module gaterail_ctrl(a, y);
  input a; output y;
  sg13g2_nand2_1 u1 (.A(a), .Y(y));
endmodule
