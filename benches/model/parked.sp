model parked: the whole macro enabled with VOUT held above its target
* The compact model's block run for the currents that do not scale with the
* pumping rate (design review DR2): with VOUT held by a source 3 % above the
* trimmed target (code 8) the comparator asks for a skip at every clock edge,
* so the controller parks the pump and clkgen, and VDD feeds only the clock
* input buffer, the comparator, the controller and the leakage of the rest.
* The source's current is the divider's (and the parked pump's leakage).
* The nodes start at the regulation bench's precharge; figures over cycles
* 6 to 16 (0.3 to 0.8 us).
* Prints i_fixed (A, from VDD), i_div (A, from VOUT) and parked (1 when CLKG
* stayed low in the window, else 0).
.include benches/macro_sources.inc
VRF vref_s 0 0.6
VEN en_s 0 pwl(0 0 100n 0 101n {vdd})
VT0 t0_s 0 0
VT1 t1_s 0 0
VT2 t2_s 0 0
VT3 t3_s 0 {vdd}
VHOLD vout 0 {vhold}
.option noopiter
.ic v(xdut.xpc.n1)={vdd+0.06*(3-vdd)} v(xdut.xpc.n2)={vdd+0.39*(3-vdd)}
+ v(xdut.xpc.n3)={vdd+0.52*(3-vdd)} v(xdut.xpc.n4)={vdd+0.88*(3-vdd)}
+ v(xdut.xpc.w1)={vdd+0.06*(3-vdd)+0.3} v(xdut.xpc.w2)={vdd+0.39*(3-vdd)+0.3}
+ v(xdut.xpc.w3)={vdd+0.52*(3-vdd)+0.3} v(xdut.xpc.w4)={vdd+0.88*(3-vdd)+0.3}
+ v(xdut.xpc.w5)={vhold+0.3}
+ v(xdut.xpc.g1)={vdd+0.06*(3-vdd)} v(xdut.xpc.g2)={vdd+0.39*(3-vdd)}
+ v(xdut.xpc.g3)={vdd+0.52*(3-vdd)} v(xdut.xpc.g4)={vdd+0.88*(3-vdd)}
+ v(xdut.xpc.g5)={vhold}
+ v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}
+ v(xdut.xbst.vb)={vdd} v(xdut.xbst.fa)={vdd} v(xdut.xbst.fb)={vdd}
.tran 0.5n 0.8u 0 0.5n
.control
save v(vdd) i(vdd) i(vhold) v(xdut.skip) v(xdut.clkg)
run
* simulation cost of the run (time points, iterations, rejected steps);
* cycles: the run's 0.8 us over the 50 ns clock period
let cycles = 0.8e-6/50e-9
.include benches/profile.inc
let tm0 = 0.3e-6
let tm1 = 0.8e-6
meas tran idd avg i(vdd) from=$&tm0 to=$&tm1
meas tran ihold avg i(vhold) from=$&tm0 to=$&tm1
meas tran clkg_max max v(xdut.clkg) from=$&tm0 to=$&tm1
let i_fixed = -idd
let i_div = -ihold
let parked = clkg_max lt 0.5*v(vdd)[0]
print i_fixed i_div parked
.endc
.end
