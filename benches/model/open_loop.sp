model open loop: clkgen, boost and pump core clocked every cycle, 50 uA into 10 pF
* The transistors' open-loop output beside the compact model's (eq. 1): the
* drive run's blocks with VOUT loaded as the headroom bench loads it (10 pF,
* 50 uA, and the divider's current at that level as iload_div). Prints
* vout_ol (V), the mean over its last 10 cycles (1 to 1.5 us): within 0.6 mV
* of the 6 us runs at each corner on the tree before clkgen's shorter gap and
* guard; after them, not re-fitted, 0.8 to 1.8 mV below 3 us runs (note 40).
* The nodes start where the run lands on its settled cycle (the headroom
* bench's way, benches/precharge_open.inc; design notes, note 38): the boost
* rail climbs from VDD over the first 5 (tt, ff_hot) to 15 (ss_cold) cycles,
* and the charge that the ladder misses meanwhile sits in its slow mode (time
* constant 10.4 to 10.9 clock cycles). From the model's vpre with the stages
* at the regulation bench's levels (benches/model/drivers.inc), 40 cycles read
* the output 60 to 75 mV low. Each level below is the one that cancels that
* mode at a corner: fitted to runs of 6 us (figures over their last 1 us),
* corrected from 30-cycle runs of this start, twice at tt and ss_cold, once at
* ff_hot (the decks of `signoff sim ... model`, tree of a718eef, by hand), and
* written as the quadratic in VDD through the three corners'
* values (ss_cold 1.08 V, tt 1.2 V, ff_hot 1.32 V; their process and
* temperature folded in). These .ic lines replace drivers.inc's for the same
* nodes (the later .ic of a node is the one that ngspice keeps).
.param per=50n
.include benches/model/drivers.inc
.func olpre(a, b, c) {a*(vdd-1.2)*(vdd-1.32)/0.0288 - b*(vdd-1.08)*(vdd-1.32)/0.0144
+ + c*(vdd-1.08)*(vdd-1.2)/0.0288}
* levels at ss_cold, tt, ff_hot (V); the settled means are VOUT 3.912, 4.384,
* 4.766 V
.param pvout={olpre(4.7913, 5.1470, 5.5066)}
.param pn1={olpre(1.3383, 1.4513, 1.5778)}
.param pn2={olpre(2.1471, 2.2929, 2.4645)}
.param pn3={olpre(2.5887, 2.7355, 2.9226)}
.param pn4={olpre(3.3450, 3.5422, 3.7789)}
* each well 0.3 V above its higher node, each gate at its OUT (drivers.inc's
* rule)
.ic v(xpc.n1)={pn1} v(xpc.n2)={pn2} v(xpc.n3)={pn3} v(xpc.n4)={pn4}
+ v(xpc.w1)={pn1+0.3} v(xpc.w2)={pn2+0.3} v(xpc.w3)={pn3+0.3} v(xpc.w4)={pn4+0.3}
+ v(xpc.w5)={pvout+0.3}
+ v(xpc.g1)={pn1} v(xpc.g2)={pn2} v(xpc.g3)={pn3} v(xpc.g4)={pn4} v(xpc.g5)={pvout}
CL vout 0 10p
IL vout 0 {50u + iload_div}
.ic v(vout)={pvout}
.tran 0.5n 1.5u 0 0.5n
.control
save v(vout)
run
* simulation cost of the run (time points, iterations, rejected steps);
* cycles: the run's 1.5 us over the 50 ns clock period
let cycles = 1.5e-6/50e-9
.include benches/profile.inc
meas tran vol avg v(vout) from=1e-6 to=1.5e-6
let vout_ol = vol
print vout_ol
.endc
.end
