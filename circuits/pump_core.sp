* pump_core: four-phase, four-stage positive charge pump, hand-written.
* Nodes N0 = VDD, N1..N4, N5 = VOUT. C1, C3 ride on PHI1, C2, C4 on PHI2
* (MIM bottom plate on the clock, top plate on the node). Switch Si moves
* charge from N(i-1) to Ni: S2, S4 conduct while PHI1 is high (boost BST2);
* S1, S3, S5 while PHI2 is high (boost BST1). CTL is PHI2 for S1, IN for the
* others (design review DR1). The switch cell is in pump_switch.sp.
*
* Ports: VDD VSS PHI1 PHI2 BST1 BST2 VOUT
.subckt pump_core VDD VSS PHI1 PHI2 BST1 BST2 VOUT
* Storage capacitors: 8 pF a stage (ideal open-loop output 3.95 V at ss_cold
* and 50 uA, architecture section Pump), each four cap_cmim units of
* 36.4 um x 36.4 um (2.0 pF; the kit's cell stops at 8 pF, units draw well).
XC1A N1 PHI1 cap_cmim w=36.4u l=36.4u
XC1B N1 PHI1 cap_cmim w=36.4u l=36.4u
XC1C N1 PHI1 cap_cmim w=36.4u l=36.4u
XC1D N1 PHI1 cap_cmim w=36.4u l=36.4u
XC2A N2 PHI2 cap_cmim w=36.4u l=36.4u
XC2B N2 PHI2 cap_cmim w=36.4u l=36.4u
XC2C N2 PHI2 cap_cmim w=36.4u l=36.4u
XC2D N2 PHI2 cap_cmim w=36.4u l=36.4u
XC3A N3 PHI1 cap_cmim w=36.4u l=36.4u
XC3B N3 PHI1 cap_cmim w=36.4u l=36.4u
XC3C N3 PHI1 cap_cmim w=36.4u l=36.4u
XC3D N3 PHI1 cap_cmim w=36.4u l=36.4u
XC4A N4 PHI2 cap_cmim w=36.4u l=36.4u
XC4B N4 PHI2 cap_cmim w=36.4u l=36.4u
XC4C N4 PHI2 cap_cmim w=36.4u l=36.4u
XC4D N4 PHI2 cap_cmim w=36.4u l=36.4u
* Transfer switches (IN OUT BST CTL VSS G NW; sizes: pump_switch's header). S5
* has its own, smaller boost ratio on a wider switch (design review DR14).
* Drawn by layout/pump_core.py, which reads these sizes.
XS1 VDD N1 BST1 PHI2 VSS G1 W1 pump_switch ws=24u wb=12u cb=18u
XS2 N1 N2 BST2 N1 VSS G2 W2 pump_switch ws=24u wb=12u cb=18u
XS3 N2 N3 BST1 N2 VSS G3 W3 pump_switch ws=24u wb=12u cb=18u
XS4 N3 N4 BST2 N3 VSS G4 W4 pump_switch ws=24u wb=12u cb=18u
XS5 N4 VOUT BST1 N4 VSS G5 W5 pump_switch ws=32u wb=16u cb=13u
.ends pump_core
