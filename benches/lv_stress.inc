* Worst lv device voltage at the listed nodes (.control lines, included after
* run). A listed node N stresses its lv devices by |V(N)| (to VSS) or
* |V(VDD) - V(N)| (to VDD), at the same instant; the figure lv_vmax is the
* largest of these over the nodes below and over the window [tm0, tm1], and
* never less than VDD itself (the devices across the rails). It reads these
* nodes only and takes every other lv node as lying between the rails, which
* does not hold for the inner nodes of series stacks: in each NAND4 of clkgen
* the node between the top NMOS (gate x) and the next (gate hi), b1s1 or b2s1,
* floats while both gates are low and is pulled below VSS when hi falls, so
* the off top NMOS (XB1N1, XB2N1) carries more than VDD from drain to source.
* Those nodes are not read here: lv_vmax leaves them out (signoff/pending,
* lv_stress_clkgen_nand4). Nodes, chosen where a capacitor or a resistor
* string can carry a node outside the rails:
*   clkgen's outputs PHI1, PHI2 (the stage caps' bottom plates), BL1, BL2
*   (into the boost block) and RD1, RD2, the lv gates behind its guard
*   delays, fed from SU2, SU1 through 20 kOhm: the SU lines themselves join
*   only the boost block's hv sense inverters' drains and that poly resistor,
*   no lv device (they swing past the rails by up to 0.18 V at ff_hot as the
*   sense's gate moves by VB); the boost block's lv side: the flying caps' bottom plates CKA,
*   CKB and its lv inverters' outputs CKX, BL1B, BL2B, ENB. BST1, BST2 are hv
*   lines on the boost rail (stress.inc holds the hv side);
*   the divider's taps TAP0..TAP15 (TAP0 rides on VOUT through the
*   feed-forward cap) and its tree's inner nodes M0_*, M1_*, M2_* and FB;
*   the comparator's inputs FB and VREF (VREF is the macro's pin, the
*   bench's node vref).
* A node missing from the circuit is an ngspice error (no such vector); each
* step of the chain below is a new vector, so the error leaves the last one
* undefined and the run prints no figure: a listed node that is renamed or
* removed fails here until the list names it again. A node added to the
* circuit is not read until it is listed.
* Every node here must be in the deck's save line.

let lvw0 = v(vdd)
let lvw1 = max(lvw0, max(abs(v(xdut.phi1)), abs(v(vdd)-v(xdut.phi1))))
let lvw2 = max(lvw1, max(abs(v(xdut.phi2)), abs(v(vdd)-v(xdut.phi2))))
let lvw3 = max(lvw2, max(abs(v(xdut.bl1)), abs(v(vdd)-v(xdut.bl1))))
let lvw4 = max(lvw3, max(abs(v(xdut.bl2)), abs(v(vdd)-v(xdut.bl2))))
let lvb1 = max(lvw4, max(abs(v(xdut.xcg.rd1)), abs(v(vdd)-v(xdut.xcg.rd1))))
let lvb2 = max(lvb1, max(abs(v(xdut.xcg.rd2)), abs(v(vdd)-v(xdut.xcg.rd2))))
let lvb3 = max(lvb2, max(abs(v(xdut.xbst.cka)), abs(v(vdd)-v(xdut.xbst.cka))))
let lvb4 = max(lvb3, max(abs(v(xdut.xbst.ckb)), abs(v(vdd)-v(xdut.xbst.ckb))))
let lvb5 = max(lvb4, max(abs(v(xdut.xbst.ckx)), abs(v(vdd)-v(xdut.xbst.ckx))))
let lvb6 = max(lvb5, max(abs(v(xdut.xbst.bl1b)), abs(v(vdd)-v(xdut.xbst.bl1b))))
let lvb7 = max(lvb6, max(abs(v(xdut.xbst.bl2b)), abs(v(vdd)-v(xdut.xbst.bl2b))))
let lvb8 = max(lvb7, max(abs(v(xdut.xbst.enb)), abs(v(vdd)-v(xdut.xbst.enb))))
let lvw5 = max(lvb8, max(abs(v(xdut.fb)), abs(v(vdd)-v(xdut.fb))))
let lvw6 = max(lvw5, max(abs(v(vref)), abs(v(vdd)-v(vref))))
let lvw7 = max(lvw6, max(abs(v(xdut.xdv.tap0)), abs(v(vdd)-v(xdut.xdv.tap0))))
let lvw8 = max(lvw7, max(abs(v(xdut.xdv.tap1)), abs(v(vdd)-v(xdut.xdv.tap1))))
let lvw9 = max(lvw8, max(abs(v(xdut.xdv.tap2)), abs(v(vdd)-v(xdut.xdv.tap2))))
let lvw10 = max(lvw9, max(abs(v(xdut.xdv.tap3)), abs(v(vdd)-v(xdut.xdv.tap3))))
let lvw11 = max(lvw10, max(abs(v(xdut.xdv.tap4)), abs(v(vdd)-v(xdut.xdv.tap4))))
let lvw12 = max(lvw11, max(abs(v(xdut.xdv.tap5)), abs(v(vdd)-v(xdut.xdv.tap5))))
let lvw13 = max(lvw12, max(abs(v(xdut.xdv.tap6)), abs(v(vdd)-v(xdut.xdv.tap6))))
let lvw14 = max(lvw13, max(abs(v(xdut.xdv.tap7)), abs(v(vdd)-v(xdut.xdv.tap7))))
let lvw15 = max(lvw14, max(abs(v(xdut.xdv.tap8)), abs(v(vdd)-v(xdut.xdv.tap8))))
let lvw16 = max(lvw15, max(abs(v(xdut.xdv.tap9)), abs(v(vdd)-v(xdut.xdv.tap9))))
let lvw17 = max(lvw16, max(abs(v(xdut.xdv.tap10)), abs(v(vdd)-v(xdut.xdv.tap10))))
let lvw18 = max(lvw17, max(abs(v(xdut.xdv.tap11)), abs(v(vdd)-v(xdut.xdv.tap11))))
let lvw19 = max(lvw18, max(abs(v(xdut.xdv.tap12)), abs(v(vdd)-v(xdut.xdv.tap12))))
let lvw20 = max(lvw19, max(abs(v(xdut.xdv.tap13)), abs(v(vdd)-v(xdut.xdv.tap13))))
let lvw21 = max(lvw20, max(abs(v(xdut.xdv.tap14)), abs(v(vdd)-v(xdut.xdv.tap14))))
let lvw22 = max(lvw21, max(abs(v(xdut.xdv.tap15)), abs(v(vdd)-v(xdut.xdv.tap15))))
let lvw23 = max(lvw22, max(abs(v(xdut.xdv.m0_0)), abs(v(vdd)-v(xdut.xdv.m0_0))))
let lvw24 = max(lvw23, max(abs(v(xdut.xdv.m0_1)), abs(v(vdd)-v(xdut.xdv.m0_1))))
let lvw25 = max(lvw24, max(abs(v(xdut.xdv.m0_2)), abs(v(vdd)-v(xdut.xdv.m0_2))))
let lvw26 = max(lvw25, max(abs(v(xdut.xdv.m0_3)), abs(v(vdd)-v(xdut.xdv.m0_3))))
let lvw27 = max(lvw26, max(abs(v(xdut.xdv.m0_4)), abs(v(vdd)-v(xdut.xdv.m0_4))))
let lvw28 = max(lvw27, max(abs(v(xdut.xdv.m0_5)), abs(v(vdd)-v(xdut.xdv.m0_5))))
let lvw29 = max(lvw28, max(abs(v(xdut.xdv.m0_6)), abs(v(vdd)-v(xdut.xdv.m0_6))))
let lvw30 = max(lvw29, max(abs(v(xdut.xdv.m0_7)), abs(v(vdd)-v(xdut.xdv.m0_7))))
let lvw31 = max(lvw30, max(abs(v(xdut.xdv.m1_0)), abs(v(vdd)-v(xdut.xdv.m1_0))))
let lvw32 = max(lvw31, max(abs(v(xdut.xdv.m1_1)), abs(v(vdd)-v(xdut.xdv.m1_1))))
let lvw33 = max(lvw32, max(abs(v(xdut.xdv.m1_2)), abs(v(vdd)-v(xdut.xdv.m1_2))))
let lvw34 = max(lvw33, max(abs(v(xdut.xdv.m1_3)), abs(v(vdd)-v(xdut.xdv.m1_3))))
let lvw35 = max(lvw34, max(abs(v(xdut.xdv.m2_0)), abs(v(vdd)-v(xdut.xdv.m2_0))))
let lvw36 = max(lvw35, max(abs(v(xdut.xdv.m2_1)), abs(v(vdd)-v(xdut.xdv.m2_1))))
meas tran lv_vmax max lvw36 from=$&tm0 to=$&tm1
