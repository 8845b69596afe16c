// Test netlist for tests/test_ctrl_spice.py: a constant on a cell input.
module gaterail_ctrl(a, y);
  input a; output y;
  sg13g2_nand2_1 u1 (.A(a), .B(1'b1), .Y(y));
endmodule
