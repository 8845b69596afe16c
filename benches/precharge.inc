* Precharge of the macro's nodes near regulation (steady-state benches start
* here, specification section The product). The operating point is solved
* with these nodes held (no uic: with uic the kit's cap_cmim starts with its
* internal node at 0 V, its 55 mOhm series resistor across the precharge).
* VOUT at 3.0 V; the stage nodes at their mean levels in regulation,
* VDD + k (3.0 V - VDD), with k from the means over the last 20 cycles of the
* regulation bench at tt (N1 1.31 V, N2 1.90 V, N3 2.14 V, N4 2.78 V); each
* switch's well 0.3 V above the higher of its nodes and its gate at its OUT,
* so no junction starts forward biased. The comparator's SR latch starts with
* SKIP low; the controller's flip-flops are cleared by EN low, and its
* latches are transparent then. The boost rail VB and the doubler's top
* plates start at VDD, as the precharge holds them while BOOSTEN is low (in
* DC a top plate is otherwise held by no device: the operating point failed
* at ss_cold without them).
* noopiter: the operating point goes straight to gmin stepping. With the
* extracted core the plain Newton start ran every node to NaN at 1.08 V and
* the gmin and source stepping that followed it failed too (design notes,
* note 19); gmin stepping from the start solves it.
.option noopiter
.ic v(vout)=3.0
+ v(xdut.xpc.n1)={vdd+0.06*(3-vdd)} v(xdut.xpc.n2)={vdd+0.39*(3-vdd)}
+ v(xdut.xpc.n3)={vdd+0.52*(3-vdd)} v(xdut.xpc.n4)={vdd+0.88*(3-vdd)}
+ v(xdut.xpc.w1)={vdd+0.06*(3-vdd)+0.3} v(xdut.xpc.w2)={vdd+0.39*(3-vdd)+0.3}
+ v(xdut.xpc.w3)={vdd+0.52*(3-vdd)+0.3} v(xdut.xpc.w4)={vdd+0.88*(3-vdd)+0.3}
+ v(xdut.xpc.w5)=3.3
+ v(xdut.xpc.g1)={vdd+0.06*(3-vdd)} v(xdut.xpc.g2)={vdd+0.39*(3-vdd)}
+ v(xdut.xpc.g3)={vdd+0.52*(3-vdd)} v(xdut.xpc.g4)={vdd+0.88*(3-vdd)}
+ v(xdut.xpc.g5)=3.0
+ v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}
+ v(xdut.xbst.vb)={vdd} v(xdut.xbst.fa)={vdd} v(xdut.xbst.fb)={vdd}
