* pump_switch: one transfer switch of the four-phase pump, hand-written.
* A thick-oxide (sg13_hv) PMOS transfer switch in its own n-well, with
*  - a gate-boost PMOS that ties the switch gate G to OUT while CTL is low
*    (the switch then blocks with Vgs = 0 against the higher node),
*  - a cap_cmim boost capacitor that lowers G by k*VDD when BST falls,
*    k = Cb / (Cb + Cgate + Cpar), kept at 0.83 or more,
*  - a body-control pair of cross-gated PMOS that ties the n-well NW to
*    max(IN, OUT): no body effect and no forward well diode.
* CTL is IN for S2 to S5 and PHI2 for S1 (design review DR1).
* Charge flows from IN to OUT while the switch conducts.
*
* Ports: IN OUT BST CTL VSS (VSS is the substrate, needed for the well's
* junction and the estimated wire loads)
.subckt pump_switch IN OUT BST CTL VSS
* Transfer switch. 40 um / 0.5 um: the conduction |Vgs| is 1.1 to 1.4 V in
* this topology (the gate lands at max(OUT low, CTL low + |Vth|) and the
* boost adds k*VDD), where the hv PMOS gives 3 to 6 uA/um; 40 um moves the
* stage's 2.6 pC in the 16 ns window at tt. L = 0.5 um is the kit's 3.3 V
* rating for the hv device. Gate capacitance about 0.12 pF.
XMS OUT G IN NW sg13_hv_pmos w=40u l=0.5u ng=8
* Gate-boost PMOS: it must pull the gate node (boost cap and switch gate,
* about 1 pF) down by VDD within the phase gap (4 to 5 ns), against its own
* body effect (its body is the well, still high at the landing): 20 um.
XMB G CTL OUT NW sg13_hv_pmos w=20u l=0.5u ng=4
* Boost capacitor, top plate (PLUS) on the gate, bottom plate on BST, so the
* bottom-plate parasitic loads the driver, not the gate. 24 um x 24 um =
* 0.87 pF, about 5.5 times the gate's own load (switch gate, MB and MW1
* junctions, wiring: about 0.16 pF), k about 0.84.
XCB G BST cap_cmim w=24u l=24u
* Body-control pair. MW2 ties the well to OUT while OUT is the higher node
* (switch blocking, IN low: its gate on IN). MW1 ties the well to IN while the
* switch conducts; its gate is the boosted gate G, not OUT: in conduction
* IN - OUT is only the stage's step (0.3 to 0.7 V), below |Vth|, so a gate on
* OUT would leave the well floating near the last OUT high and the switch
* would run with about 0.4 V of body effect. With G, which sits k*VDD below
* the landing point, MW1 is fully on through the whole window. Before the
* boost, MW1 only lets the well fall to G + |Vth| >= OUT + |Vth|, so no p+
* junction is forward biased at the landing either.
* 2 um / 0.5 um: the well and the switch's junctions, about 0.1 pF, settle in
* well under a nanosecond.
XMW1 NW G IN NW sg13_hv_pmos w=2u l=0.5u
XMW2 NW IN OUT NW sg13_hv_pmos w=2u l=0.5u
* Estimated wire loads until the cell is drawn:
* gate node wiring and the boost cap's top-plate connection
CWG G VSS 5f
* n-well to substrate junction, about 300 um2 of well (estimate)
CWN NW VSS 40f
.ends pump_switch
