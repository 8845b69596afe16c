pump: pump core alone, open loop at 50 uA into 10 pF, bench clocks
* The four phases come from pulse sources through 25 Ohm (about the output
* resistance of clkgen's and the boost block's final stages). PHI1 and PHI2
* swing 0..VDD; BST1 and BST2 swing 0..vb, the boost rail, set to 1.76 VDD:
* 1.90 V at ss_cold, the least that the boost block's row boost_rail allows
* there, so the core is judged at the rail's floor. Timing is clkgen's
* (its bench at tt: BST-to-PHI 2.4 ns, gap 3.0 ns, guard 2.4 ns, 0.9 ns
* edges). All nodes start at 0 V; the figures are taken over the last 20
* cycles of 2 us. Prints vout_ol (V), each switch's |Vgs| averaged over its
* conduction window (V, design review DR1), the worst hv device voltage (V)
* and the core's efficiency from the phase sources and VDD (%).
* reltol 1e-4, as the macro decks: at the default 1e-3 the block benches' timing
* figures stood up to 0.3 ns from their values at a tenth of the step
* (design notes, note 32)
.option reltol=1e-4
.param per=50n tr=0.9n vb={1.76*vdd}
VDD vdd 0 {vdd}
* CLKG rising at 0: BST1 up 0.5, PHI2 down 2.9, PHI1 up 5.9, BST2 down 8.3 ns;
* CLKG falling at 25 ns: the same with the numbers swapped.
VB1 b1s 0 pulse(0 {vb} 0.5n {tr} {tr} {33.3n-0.5n-tr} {per})
VP2 p2s 0 pulse({vdd} 0 2.9n {tr} {tr} {30.9n-2.9n-tr} {per})
VP1 p1s 0 pulse(0 {vdd} 5.9n {tr} {tr} {27.9n-5.9n-tr} {per})
VB2 b2s 0 pulse({vb} 0 8.3n {tr} {tr} {25.5n-8.3n-tr} {per})
RB1 b1s bst1 25
RB2 b2s bst2 25
RP1 p1s phi1 25
RP2 p2s phi2 25
XDUT vdd 0 phi1 phi2 bst1 bst2 vout pump_core
CL vout 0 10p
IL vout 0 50u
.tran 1n 2.025u uic
.control
save v(vdd) i(vdd) v(p1s) v(p2s) v(b1s) v(b2s) i(vp1) i(vp2) i(vb1) i(vb2) v(bst1) v(bst2) v(vout)
+ v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4)
+ v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5)
+ v(xdut.w1) v(xdut.w2) v(xdut.w3) v(xdut.w4) v(xdut.w5)
run
* simulation cost of the run (time points, iterations, rejected steps);
* cycles: the run's 2.025 us over the 50 ns clock period
let cycles = 2.025e-6/50e-9
.include benches/profile.inc
let tm0 = 1.025e-6
let tm1 = 2.025e-6
meas tran vol avg v(vout) from=$&tm0 to=$&tm1
let vout_ol = vol
print vout_ol
let pw = -(v(vdd)*i(vdd) + v(p1s)*i(vp1) + v(p2s)*i(vp2) + v(b1s)*i(vb1) + v(b2s)*i(vb2))
meas tran pin avg pw from=$&tm0 to=$&tm1
let eff_core = 100*vol*50e-6/pin
print eff_core
let w1 = v(bst1) lt 0.5*v(vdd)
let w2 = v(bst2) lt 0.5*v(vdd)
let p1 = w1*(v(vdd)-v(xdut.g1))
let p2 = w2*(v(xdut.n1)-v(xdut.g2))
let p3 = w1*(v(xdut.n2)-v(xdut.g3))
let p4 = w2*(v(xdut.n3)-v(xdut.g4))
let p5 = w1*(v(xdut.n4)-v(xdut.g5))
meas tran iw1 integ w1 from=$&tm0 to=$&tm1
meas tran iw2 integ w2 from=$&tm0 to=$&tm1
meas tran ip1 integ p1 from=$&tm0 to=$&tm1
meas tran ip2 integ p2 from=$&tm0 to=$&tm1
meas tran ip3 integ p3 from=$&tm0 to=$&tm1
meas tran ip4 integ p4 from=$&tm0 to=$&tm1
meas tran ip5 integ p5 from=$&tm0 to=$&tm1
let vgs_s1 = ip1/iw1
let vgs_s2 = ip2/iw2
let vgs_s3 = ip3/iw1
let vgs_s4 = ip4/iw2
let vgs_s5 = ip5/iw1
print vgs_s1 vgs_s2 vgs_s3 vgs_s4 vgs_s5
let hvs = max(max(abs(v(xdut.n1)-v(xdut.g2)), abs(v(xdut.n2)-v(xdut.g2))), max(abs(v(xdut.n3)-v(xdut.g4)), abs(v(xdut.n4)-v(xdut.g4))))
let hvs = max(hvs, max(abs(v(vout)-v(xdut.g5)), abs(v(xdut.n4)-v(xdut.g5))))
let hvs = max(hvs, max(abs(v(xdut.n2)-v(xdut.g3)), abs(v(xdut.n3)-v(xdut.g3))))
let hvs = max(hvs, max(abs(v(vdd)-v(xdut.g1)), abs(v(xdut.n1)-v(xdut.g1))))
meas tran hv_vmax max hvs from=$&tm0 to=$&tm1
.endc
.end
