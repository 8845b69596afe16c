* Device-stress and conduction measures of the five pump switches, shared by
* the macro decks (.control lines, included after run and linearize). For
* switch Si: IN, OUT, gate G and well NW; the worst of |V(IN)-V(G)|,
* |V(OUT)-V(G)|, |V(IN)-V(OUT)| and |V(NW)-V(G)| over the window [tm0, tm1].
let hv1 = max(max(abs(v(vdd)-v(xdut.xpc.xs1.g)), abs(v(xdut.xpc.n1)-v(xdut.xpc.xs1.g))), max(abs(v(vdd)-v(xdut.xpc.n1)), abs(v(xdut.xpc.xs1.nw)-v(xdut.xpc.xs1.g))))
let hv2 = max(max(abs(v(xdut.xpc.n1)-v(xdut.xpc.xs2.g)), abs(v(xdut.xpc.n2)-v(xdut.xpc.xs2.g))), max(abs(v(xdut.xpc.n1)-v(xdut.xpc.n2)), abs(v(xdut.xpc.xs2.nw)-v(xdut.xpc.xs2.g))))
let hv3 = max(max(abs(v(xdut.xpc.n2)-v(xdut.xpc.xs3.g)), abs(v(xdut.xpc.n3)-v(xdut.xpc.xs3.g))), max(abs(v(xdut.xpc.n2)-v(xdut.xpc.n3)), abs(v(xdut.xpc.xs3.nw)-v(xdut.xpc.xs3.g))))
let hv4 = max(max(abs(v(xdut.xpc.n3)-v(xdut.xpc.xs4.g)), abs(v(xdut.xpc.n4)-v(xdut.xpc.xs4.g))), max(abs(v(xdut.xpc.n3)-v(xdut.xpc.n4)), abs(v(xdut.xpc.xs4.nw)-v(xdut.xpc.xs4.g))))
let hv5 = max(max(abs(v(xdut.xpc.n4)-v(xdut.xpc.xs5.g)), abs(v(vout)-v(xdut.xpc.xs5.g))), max(abs(v(xdut.xpc.n4)-v(vout)), abs(v(xdut.xpc.xs5.nw)-v(xdut.xpc.xs5.g))))
let hvall = max(max(max(hv1, hv2), max(hv3, hv4)), hv5)
meas tran hv_vmax max hvall from=$&tm0 to=$&tm1
* The lv devices' worst voltage is measured by benches/lv_stress.inc.
