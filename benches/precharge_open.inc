* Precharge of the macro's nodes for the open-loop headroom bench (a
* steady-state bench: specification, section The product). The run must land
* on its settled cycle, not merely start near it: for the first 0.23 us (EN at
* 100 ns, BOOSTEN two clocks later) the pump is parked and the 50 uA drains
* the 10 pF by about 1.1 V, and then the boost rail VB climbs from VDD (the
* precharge holds it there while BOOSTEN is low) over 5 cycles at tt and about
* 20 at ss_cold. The charge lost meanwhile sits in the ladder's slow mode
* (time constant 10.6 clock cycles at tt, 10.7 at ss_cold), which took some
* 75 cycles to fall below 1 mV from the old start (VOUT at 3.6 VDD, the
* stages at the regulation bench's fractions; design notes, note 38).
* So each node starts at the level that cancels that mode: the old start plus
* the mode's amplitude at the first transfer, fitted (cycles 20 to 60) to a
* 6.025 us run from the old start at each corner, then corrected the same way
* from 36-cycle runs of this start: once at tt, three times at ss_cold, the
* last with the latch below set (signoff sim, nominal samples, tree of
* a718eef). The levels are linear in VDD through the two corners (tt 1.2 V,
* ss_cold 1.08 V: their process and temperature are folded in; ff_hot is an
* extrapolation that no run has checked). Values at tt and ss_cold, in V,
* beside the settled means of the 6.025 us runs (their last 10 cycles):
*   VOUT 5.014, 4.649 (settled mean 4.389, 3.918)
*   N1   1.506, 1.384 (settled mean 1.535, 1.348)
*   N2   2.740, 2.537 (settled mean 2.357, 2.090)
*   N3   3.319, 3.091 (settled mean 3.162, 2.814)
*   N4   4.574, 4.246 (settled mean 3.988, 3.555)
* (N2 and N4 ride on PHI2, high at the start, N1 and N3 on PHI1, low; the
* mode's amplitude lifts them all, VOUT most.) As before: each well 0.3 V
* above its higher node, each gate at its OUT (the switches start off), the
* comparator's latch with SKIP low, VB and the doubler's plates at VDD; the
* operating point is solved with these nodes held, then released
* (benches/precharge.inc says why: noopiter). clkgen's BOOSTEN latch of side
* 2 starts cleared (EN2 low, as if side 2 had turned on while BOOSTEN was
* low): side 2 is on at the start, so that latch holds, and left to the
* operating point it sat at mid-rail at ss_cold (0.53 V) and fell either way
* in the run; where it fell high, the start had an extra S1, S3, S5 window
* with VB still at VDD, which moved the slow mode by about 26 mV at VOUT.
* dpo: a correction for clkgen's shorter gap and guard (design notes, note
* 36), which lifted the settled open-loop output by 11.6 mV (tt) and 13.3 mV
* (ss_cold) against the 6.025 us runs above: from the levels above the
* 22-cycle run then read 4.3 and 3.3 mV below 60-cycle runs. Each level moves
* by dpo times its node's share of VOUT's rise over VDD in the settled means
* above (0.10, 0.36, 0.61, 0.87); dpo 13.3 mV at ss_cold, and 19.2 mV at tt
* after a first try of 11.6 mV left 1.7 mV there (design notes, note 40)
.param dpo={0.0133+0.04917*(vdd-1.08)}
.param pvout={1.3633+3.0425*vdd+dpo}
.param pn1={0.2888+1.0142*vdd+0.10*dpo}
.param pn2={0.7111+1.6908*vdd+0.36*dpo}
.param pn3={1.0323+1.9058*vdd+0.61*dpo}
.param pn4={1.2912+2.7358*vdd+0.87*dpo}
.option noopiter
.ic v(vout)={pvout}
+ v(xdut.xpc.n1)={pn1} v(xdut.xpc.n2)={pn2} v(xdut.xpc.n3)={pn3} v(xdut.xpc.n4)={pn4}
+ v(xdut.xpc.w1)={pn1+0.3} v(xdut.xpc.w2)={pn2+0.3} v(xdut.xpc.w3)={pn3+0.3}
+ v(xdut.xpc.w4)={pn4+0.3} v(xdut.xpc.w5)={pvout+0.3}
+ v(xdut.xpc.g1)={pn1} v(xdut.xpc.g2)={pn2} v(xdut.xpc.g3)={pn3} v(xdut.xpc.g4)={pn4}
+ v(xdut.xpc.g5)={pvout}
+ v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}
+ v(xdut.xcg.l2)={vdd} v(xdut.xcg.en2)=0
+ v(xdut.xbst.vb)={vdd} v(xdut.xbst.fa)={vdd} v(xdut.xbst.fb)={vdd}
