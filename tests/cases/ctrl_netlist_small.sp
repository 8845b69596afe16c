* Expected conversion of ctrl_netlist_small.v with ctrl_netlist_cells.spice
* (comment lines are not compared).
.subckt small clk rst_n a0 a1 y q1 q2 VDD VSS
X_3_ _0_ a0 a1 VDD VSS sg13g2_nand2_1
X_4_ y _0_ VDD VSS sg13g2_inv_1
X_5_ q1 clk y rst_n VDD VSS sg13g2_dfrbpq_1
X_6_ q2 _6__Q_N_open clk _0_ _2_ VDD VSS sg13g2_dfrbp_1
X_7_ _2_ VDD VSS sg13g2_tiehi
.ends small
