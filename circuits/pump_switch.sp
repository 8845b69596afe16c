* pump_switch: one transfer switch of the four-phase pump, hand-written.
* A thick-oxide (sg13_hv) PMOS transfer switch in its own n-well, with
*  - a gate-boost PMOS that ties the switch gate G to OUT while CTL is low
*    (the switch then blocks with Vgs = 0 against the higher node),
*  - a cap_cmim boost capacitor that lowers G by k*VB when BST falls from the
*    boost rail VB (about 2 VDD, boost block), k = Cb / (Cb + Cgate + Cpar):
*    about 0.83 for S1 to S4, about 0.65 for S5 (design review DR14),
*  - a body-control pair of cross-gated PMOS that ties the n-well NW to
*    max(IN, OUT): no body effect and no forward well diode.
* CTL is IN for S2 to S5 and PHI2 for S1 (design review DR1).
* Charge flows from IN to OUT while the switch conducts.
*
* Ports: IN OUT BST CTL VSS G NW (VSS is the substrate; the well's junction
* to it and the wiring come from the drawn core's extraction). G and NW are
* ports so that pump_core names them (G1..G5, W1..W5): the benches probe the
* same node names in the schematic and in the extracted core, which is flat.
.subckt pump_switch IN OUT BST CTL VSS G NW ws=24u wb=12u cb=18u
* Size parameters (set per instance in pump_core): ws the switch's width, wb
* the gate-boost PMOS's width, cb the boost cap's side (square cap_cmim).
* Transfer switch, ws / 0.5 um (24 um for S1 to S4, 32 um for S5): the gate
* lands at max(OUT low, CTL low + |Vth|) and the boost adds k*VB, so the
* averaged |Vgs| in the window is 1.5 to 1.7 V at ss_cold and 1.8 to 2.0 V at
* tt (pump bench, BST at 1.76 VDD); with that overdrive 24 um moves the
* stage's 2.6 pC in the window (the first cut's 40 um needed 1.1 to 1.4 V).
* L = 0.5 um is the kit's 3.3 V rating for the hv device. Gate capacitance
* about 0.08 pF at 24 um.
XMS OUT G IN NW sg13_hv_pmos w={ws} l=0.5u ng=4
* Gate-boost PMOS, wb / 0.5 um (half the switch): it must pull the gate node
* (boost cap and switch gate, about 0.6 pF) down to its landing within the
* phase gap (2.3 to 4.5 ns), against its own body effect (its body is the
* well, still high at the landing); the first cut's 2 um did not (note 1).
XMB G CTL OUT NW sg13_hv_pmos w={wb} l=0.5u ng=2
* Boost capacitor, top plate (PLUS) on the gate, bottom plate on BST, so the
* bottom-plate parasitic loads the driver, not the gate. cb x cb: 18 um =
* 0.49 pF, about 5 times the gate's own load (switch gate, MB and MW1
* junctions, wiring: about 0.1 pF), k about 0.83; S5 13 um = 0.25 pF on a
* 32 um switch, k about 0.65, so S5's |Vgs| in start-up, (IN - OUT) + k VB
* on a VOUT that no clock moves, stays inside 3.3 V (DR14).
XCB G BST cap_cmim w={cb} l={cb}
* Body-control pair. MW2 ties the well to OUT while OUT is the higher node
* (switch blocking, IN low: its gate on IN). MW1 ties the well to IN while the
* switch conducts; its gate is the boosted gate G, not OUT: in conduction
* IN - OUT is only the stage's step (0.3 to 0.7 V), below |Vth|, so a gate on
* OUT would leave the well floating near the last OUT high and the switch
* would run with about 0.4 V of body effect. With G, which sits k*VB below
* the landing point, MW1 is fully on through the whole window. Before the
* boost, MW1 only lets the well fall to G + |Vth| >= OUT + |Vth|, so no p+
* junction is forward biased at the landing either.
* 2 um / 0.5 um: the well and the switch's junctions, about 0.1 pF, settle in
* well under a nanosecond.
XMW1 NW G IN NW sg13_hv_pmos w=2u l=0.5u
XMW2 NW IN OUT NW sg13_hv_pmos w=2u l=0.5u
.ends pump_switch
