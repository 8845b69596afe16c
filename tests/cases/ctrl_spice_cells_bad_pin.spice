* Test cell netlist for tests/test_ctrl_spice.py: the .subckt line of
* sg13g2_nand2_1 with a pin C that the kit's Liberty cell does not have
* (its pins are A B Y), so the pin check must fail. No devices.
.subckt sg13g2_nand2_1 Y A C VDD VSS
.ends
