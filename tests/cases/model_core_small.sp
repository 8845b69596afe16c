* A made-up flat pump core for the model fit's tests: one 10 um x 10 um
* cap_cmim a stage and a boost cap of 5 um x 5 um a switch, with a few
* extracted caps whose sums the test works out by hand.
.subckt pump_core VDD VSS PHI1 PHI2 BST1 BST2 VOUT
X1 n1 PHI1 cap_cmim l=10u w=10u
X2 n2 PHI2 cap_cmim l=10u w=10u
X3 n3 PHI1 cap_cmim l=10u w=10u
X4 n4 PHI2 cap_cmim l=10u w=10u
X5 g1 BST1 cap_cmim l=5u w=5u
X6 g2 BST2 cap_cmim l=5u w=5u
X7 g3 BST1 cap_cmim l=5u w=5u
X8 g4 BST2 cap_cmim l=5u w=5u
X9 g5 BST1 cap_cmim l=5u w=5u
X10 n1 g2 n2 w2 sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
Cw1 PHI1 VSS 3f
Cw2 PHI2 VSS 3f
Cw3 PHI1 PHI2 1f
Cw4 PHI1 n1 2f
Cw5 PHI1 n2 0.5f
Cw6 BST1 VSS 1e-15
Cw7 BST1 g1 0.4f
Cw8 BST2 BST1 0.2f
Cw9 n1 VSS 7f
.ends pump_core
