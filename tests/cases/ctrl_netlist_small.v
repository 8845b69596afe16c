/* A small mapped netlist in the form Yosys writes (test input). */

module small(clk, rst_n, a, y, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  output [2:1] q;
  wire [2:1] q;
  wire _0_;
  wire _1_;
  wire _2_;
  wire [1:0] \st.d ;
  sg13g2_nand2_1 _3_ (
    .A(a[0]),
    .B(a[1]),
    .Y(_0_)
  );
  sg13g2_inv_1 _4_ (
    .A(_0_),
    .Y(_1_)
  );
  // the output y is the internal net _1_ under a second name
  assign y = _1_;
  assign \st.d [0] = _1_;
  sg13g2_dfrbpq_1 _5_ (
    .CLK(clk),
    .D(\st.d [0]),
    .Q(q[1]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 _6_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[2]),
    .Q_N(),
    .RESET_B(_2_)
  );
  sg13g2_tiehi _7_ (
    .L_HI(_2_)
  );
endmodule
