// Test netlist for tests/test_ctrl_spice.py: a net (w) that nothing drives.
module gaterail_ctrl(a, y);
  input a; output y;
  wire w;
  sg13g2_nand2_1 u1 (.A(a), .B(w), .Y(y));
endmodule
