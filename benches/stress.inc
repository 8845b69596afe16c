* Device-stress and conduction measures of the five pump switches, shared by
* the macro decks (.control lines, included after run and linearize). For
* switch Si: IN, OUT, gate G and well NW; the worst of |V(IN)-V(G)|,
* |V(OUT)-V(G)|, |V(IN)-V(OUT)| and |V(NW)-V(G)| over the window [tm0, tm1].
let hv1 = max(max(abs(v(vdd)-v(xdut.xpc.g1)), abs(v(xdut.xpc.n1)-v(xdut.xpc.g1))), max(abs(v(vdd)-v(xdut.xpc.n1)), abs(v(xdut.xpc.w1)-v(xdut.xpc.g1))))
let hv2 = max(max(abs(v(xdut.xpc.n1)-v(xdut.xpc.g2)), abs(v(xdut.xpc.n2)-v(xdut.xpc.g2))), max(abs(v(xdut.xpc.n1)-v(xdut.xpc.n2)), abs(v(xdut.xpc.w2)-v(xdut.xpc.g2))))
let hv3 = max(max(abs(v(xdut.xpc.n2)-v(xdut.xpc.g3)), abs(v(xdut.xpc.n3)-v(xdut.xpc.g3))), max(abs(v(xdut.xpc.n2)-v(xdut.xpc.n3)), abs(v(xdut.xpc.w3)-v(xdut.xpc.g3))))
let hv4 = max(max(abs(v(xdut.xpc.n3)-v(xdut.xpc.g4)), abs(v(xdut.xpc.n4)-v(xdut.xpc.g4))), max(abs(v(xdut.xpc.n3)-v(xdut.xpc.n4)), abs(v(xdut.xpc.w4)-v(xdut.xpc.g4))))
let hv5 = max(max(abs(v(xdut.xpc.n4)-v(xdut.xpc.g5)), abs(v(vout)-v(xdut.xpc.g5))), max(abs(v(xdut.xpc.n4)-v(vout)), abs(v(xdut.xpc.w5)-v(xdut.xpc.g5))))
let hvall = max(max(max(hv1, hv2), max(hv3, hv4)), hv5)
meas tran hv_vmax max hvall from=$&tm0 to=$&tm1
* The lv devices' worst voltage is measured by benches/lv_stress.inc.
