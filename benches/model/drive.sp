model drive: clkgen, boost and pump core clocked every cycle, VOUT held
* The compact model's block run for the charge of one pumping cycle (the
* model bench, tools/model_bench.py, puts the corner's header and cells in
* front of this body). VOUT is held by a source at vhold, the regulated
* output, so every cycle pumps as a cycle in regulation does. Figures are
* averages over cycles 10 to 30 (0.5 to 1.5 us).
* Prints i_clkgen, i_boost, i_core (A, drawn from VDD by clkgen, boost and the
* core's VDD pin, S1's input), i_out (A, into VOUT), i_phi (A, the positive
* part of the PHI1 and PHI2 pins' currents into the core: what the PHI
* drivers' pull-ups deliver from VDD), i_bst (A, the same for BST1 and BST2,
* delivered from VB), vb (V, the boost rail's mean), vbst (V, the mean of
* BST1's and BST2's maxima over the window), k2 and k5 (the boost caps'
* coupling into S2's and S5's gates).
.param per=50n vpre={vhold}
.include benches/model/drivers.inc
VHOLD vout 0 {vhold}
.tran 0.5n 1.5u 0 0.5n
.control
save i(vddc) i(vddb) i(vddp) i(vhold) i(vmp1) i(vmp2) i(vmb1) i(vmb2) v(xbst.vb) v(bst1) v(bst2)
+ v(xpc.g2) v(xpc.g5)
run
* simulation cost of the run (time points, iterations, rejected steps);
* cycles: the run's 1.5 us over the 50 ns clock period
let cycles = 1.5e-6/50e-9
.include benches/profile.inc
let tm0 = 0.5e-6
let tm1 = 1.5e-6
let ipos = i(vmp1)*(i(vmp1) gt 0) + i(vmp2)*(i(vmp2) gt 0)
let bpos = i(vmb1)*(i(vmb1) gt 0) + i(vmb2)*(i(vmb2) gt 0)
meas tran iclk avg i(vddc) from=$&tm0 to=$&tm1
meas tran ibst avg i(vddb) from=$&tm0 to=$&tm1
meas tran icore avg i(vddp) from=$&tm0 to=$&tm1
meas tran iout avg i(vhold) from=$&tm0 to=$&tm1
meas tran iphi avg ipos from=$&tm0 to=$&tm1
meas tran ibpos avg bpos from=$&tm0 to=$&tm1
meas tran vbm avg v(xbst.vb) from=$&tm0 to=$&tm1
meas tran vb1 max v(bst1) from=$&tm0 to=$&tm1
meas tran vb2 max v(bst2) from=$&tm0 to=$&tm1
let i_clkgen = -iclk
let i_boost = -ibst
let i_core = -icore
let i_out = iout
let i_phi = iphi
let i_bst = ibpos
let vb = vbm
let vbst = (vb1 + vb2)/2
* The boost caps' coupling k = Cg / (Cg + gate side): the gate's fall over
* BST's fall from 98 % to 2 % of its high level, in cycle 15; S2 stands for
* S1 to S4 (one boost cap size), S5 for itself.
let h2 = 0.98*vb2
let l2 = 0.02*vb2
let h1 = 0.98*vb1
let l1 = 0.02*vb1
meas tran g2h find v(xpc.g2) when v(bst2)=$&h2 fall=15
meas tran g2l find v(xpc.g2) when v(bst2)=$&l2 fall=15
meas tran g5h find v(xpc.g5) when v(bst1)=$&h1 fall=15
meas tran g5l find v(xpc.g5) when v(bst1)=$&l1 fall=15
let k2 = (g2h - g2l)/(h2 - l2)
let k5 = (g5h - g5l)/(h1 - l1)

print i_clkgen i_boost i_core i_out i_phi i_bst vb vbst k2 k5
.endc
.end
