// Test netlist for tests/test_ctrl_spice.py: kit cells whose Liberty pin order
// (alphabetical) differs from their SPICE pin order, a vector port, a tie
// cell and a flip-flop with its Q_N output left open (allowed).
module gaterail_ctrl(a, b, clk, y, q);
  input a; input b; input clk; output [1:0] y; output q;
  wire n; wire hi;
  sg13g2_nand2_1 u1 (.A(a), .B(b), .Y(n));
  sg13g2_inv_1 u2 (.A(n), .Y(y[0]));
  sg13g2_lgcp_1 u3 (.CLK(clk), .GATE(n), .GCLK(y[1]));
  sg13g2_tiehi u4 (.L_HI(hi));
  sg13g2_dfrbp_1 u5 (.CLK(clk), .D(a), .RESET_B(hi), .Q(q));
endmodule
