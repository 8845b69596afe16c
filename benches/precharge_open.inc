* Precharge of the macro's nodes near the open-loop output (the headroom
* bench is a steady-state bench: specification, section The product). VOUT at
* vpre = 3.6 VDD (this bench with vpre = 3.55 VDD settled at 3.58 VDD at
* ss_cold, 3.62 at tt and 3.58 at ff_hot, nominal samples), the stage nodes at
* VDD + k (vpre - VDD) with the regulation bench's k (benches/precharge.inc),
* wells 0.3 V above their higher node, gates at OUT; the operating point is
* solved with these nodes held, then released, as there.
.param vpre={3.6*vdd}
.option noopiter
.ic v(vout)={vpre}
+ v(xdut.xpc.n1)={vdd+0.06*(vpre-vdd)} v(xdut.xpc.n2)={vdd+0.39*(vpre-vdd)}
+ v(xdut.xpc.n3)={vdd+0.52*(vpre-vdd)} v(xdut.xpc.n4)={vdd+0.88*(vpre-vdd)}
+ v(xdut.xpc.w1)={vdd+0.06*(vpre-vdd)+0.3} v(xdut.xpc.w2)={vdd+0.39*(vpre-vdd)+0.3}
+ v(xdut.xpc.w3)={vdd+0.52*(vpre-vdd)+0.3} v(xdut.xpc.w4)={vdd+0.88*(vpre-vdd)+0.3}
+ v(xdut.xpc.w5)={vpre+0.3}
+ v(xdut.xpc.g1)={vdd+0.06*(vpre-vdd)} v(xdut.xpc.g2)={vdd+0.39*(vpre-vdd)}
+ v(xdut.xpc.g3)={vdd+0.52*(vpre-vdd)} v(xdut.xpc.g4)={vdd+0.88*(vpre-vdd)}
+ v(xdut.xpc.g5)={vpre}
+ v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}
+ v(xdut.xbst.vb)={vdd} v(xdut.xbst.fa)={vdd} v(xdut.xbst.fb)={vdd}
