startup: whole macro from EN rising, VOUT discharged, 50 uA into 200 pF
* Every node starts at 0 V (uic). EN rises at 100 ns; the run lasts 10 us
* (earlier, longer runs: about 9 us at tt, 5.8 us at ff_hot); a
* t_settle above 7 us shows as settled = 0 here).
* t_settle (us) is the last time, counted from EN rising, at which VOUT is
* outside 2 % of its final mean (the mean of the last 2 us); settled is 1 only
* if VOUT stays in that band over the last 3 us. Also prints the overshoot
* above the final mean (V), the peak VOUT (V) and the worst hv and lv
* device voltages over the whole start-up (design review DR3).
.include benches/macro_sources.inc
VRF vref_s 0 0.6
VEN en_s 0 pwl(0 0 100n 0 101n {vdd})
VT0 t0_s 0 0
VT1 t1_s 0 0
VT2 t2_s 0 0
VT3 t3_s 0 {vdd}
CL vout 0 200p
IL vout 0 50u
.tran 0.2n 10.025u uic
.control
save v(vout) v(vdd) v(xdut.xpc.n1) v(xdut.xpc.n2) v(xdut.xpc.n3) v(xdut.xpc.n4)
+ v(xdut.xpc.xs1.g) v(xdut.xpc.xs2.g) v(xdut.xpc.xs3.g) v(xdut.xpc.xs4.g) v(xdut.xpc.xs5.g)
+ v(xdut.xpc.xs1.nw) v(xdut.xpc.xs2.nw) v(xdut.xpc.xs3.nw) v(xdut.xpc.xs4.nw) v(xdut.xpc.xs5.nw)
run
let t_en = 100e-9
let t_end = 10.025e-6
.include benches/settle.inc
let tm0 = t_en
let tm1 = t_end
.include benches/stress.inc
.endc
.end
