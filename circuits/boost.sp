* boost: the pump switches' boost rail VB (about 2 VDD) and the hv BST
* drivers on it, hand-written (architecture, section Pump, Gate drive; design
* review DR12, DR13, DR15).
*
* - Doubler: a cross-coupled voltage doubler of hv devices. Flying caps CFA
*   (bottom plate on CK, the gated clock CLKG, buffered) and CFB (on NOT CK)
*   on complementary phases; the hv NMOS pair refills the low top plate from
*   VDD, the hv PMOS pair passes the high one to VB. CFA is pushed up at CK's
*   rise, where BST1 rises, and CFB at its fall, where BST2 rises, so a cap
*   delivers as each driver draws. The doubler runs on CK, not on the BST
*   sequence: clocked by BL1 it stalled (clkgen bench, tt; design notes,
*   note 13).
*   Reservoir CR on VB.
* - Precharge (DR15): while BOOSTEN is low the hv PMOS MPRE ties VB to VDD
*   (its gate pulled to VSS by an hv NMOS, which works with VB = 0 at power
*   up); when BOOSTEN rises a level shifter lifts the gate to VB. MPRE's well
*   NWP is on max(VDD, VB) through a cross-gated PMOS pair.
* - BST1, BST2: level shifters from BL to the VB domain, then two hv
*   inverters on VB. BSTi follows BLi: high (VB) keeps the switches off.
* - SU1, SU2 (DR13): each BST line is sensed by an inverter on VB whose PMOS
*   is of the switches' own type (sg13_hv_pmos) and strong against a weak
*   NMOS, so its output falls only once BST is within about |Vthp| of VB,
*   where the switches are off; an hv inverter on VDD takes that 0..VB level
*   down to SU = 0..VDD. SU high = BST up.
* BL1, BL2 are never low together, and both are high while BOOSTEN is low.
*
* Ports: VDD VSS BOOSTEN CK BL1 BL2 BST1 BST2 SU1 SU2 (VB is an inner node)
.subckt boost VDD VSS BOOSTEN CK BL1 BL2 BST1 BST2 SU1 SU2

* ---- doubler clocks: lv inverters on VDD into the flying caps' bottom plates
* (5.8 pF each with about 34 fF of plate parasitic; edges of a few ns are
* enough, the plates only have to move within each half period)
XIK1P ckx CK VDD VDD sg13_lv_pmos w=1u l=0.13u
XIK1N ckx CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCA2P cka ckx VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XCA2N cka ckx VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XCB2P ckb CK VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XCB2N ckb CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* flying caps, 62 um x 62 um = 5.8 pF each: with the load C_L VB a cycle of
* about 0.6 pF x 2 V, VB = 2 VDD x 2 Cfly / (2 Cfly + C_L) is 1.9 V or more
* at 1.08 V (DR12); 45 um and 50 um left VB's minimum at 1.854 V and 1.877 V
* (boost bench, ss_cold, the latter on the extracted pump core), 56 um at
* 1.895 V with slow transistors and bcs passives (crossing x_ss_cold_bcs)
XCFA fa cka cap_cmim w=62u l=62u
XCFB fb ckb cap_cmim w=62u l=62u
* refill NMOS, VDD to the low plate, gated by the high one: Vgs = VB - VDD
* when on, only a little above the hv Vthn at ss_cold, hence 30 um each for
* the 1.2 pC a half cycle (10 um left VB at 1.70 V at ss_cold, with 3 pF
* flying caps on BL1's phases, in a test deck of boost and pump core)
XMNA fa fb VDD VSS sg13_hv_nmos w=30u l=0.5u ng=6
XMNB fb fa VDD VSS sg13_hv_nmos w=30u l=0.5u ng=6
* transfer PMOS to VB, wells on VB (the highest node once boosting): Vsg =
* VDD when on; 30 um pass the BST edges' charge in a few ns
XMPA VB fb fa VB sg13_hv_pmos w=30u l=0.5u ng=6
XMPB VB fa fb VB sg13_hv_pmos w=30u l=0.5u ng=6
* reservoir, 68 um x 68 um = 7.0 pF: one BST1 edge (about 0.6 pF of boost caps
* swung by VB) droops VB by about 5 %
XCR VB VSS cap_cmim w=68u l=68u

* ---- precharge of VB to VDD while BOOSTEN is low (DR15)
XIEP enb BOOSTEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XIEN enb BOOSTEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* level shifter: pg low while BOOSTEN is low (pulled by MNP1 from VSS, whatever
* VB is), pg = VB while BOOSTEN is high
XMNP1 pg enb VSS VSS sg13_hv_nmos w=1u l=0.5u
XMNP2 pgb BOOSTEN VSS VSS sg13_hv_nmos w=1u l=0.5u
XMPP1 pg pgb VB VB sg13_hv_pmos w=0.3u l=0.5u
XMPP2 pgb pg VB VB sg13_hv_pmos w=0.3u l=0.5u
* precharge PMOS: charges CR (7 pF) to VDD within the two cycles of BOOSTEN
* low after enable (4 um left VB at 0.51 V at ss_cold after 100 ns)
XMPRE VB pg VDD NWP sg13_hv_pmos w=20u l=0.5u ng=4
* its well on max(VDD, VB)
XMWA NWP VB VDD NWP sg13_hv_pmos w=0.5u l=0.5u
XMWB NWP VDD VB NWP sg13_hv_pmos w=0.5u l=0.5u

* ---- BST1: level shifter and two hv inverters on VB
XIA1P bl1b BL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIA1N bl1b BL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* pull-downs 4 um against 0.5 um cross-coupled PMOS: at ss_cold the hv NMOS
* with 1.08 V on its gate still wins clearly
XMN11 l1 BL1 VSS VSS sg13_hv_nmos w=4u l=0.5u
XMN12 l1b bl1b VSS VSS sg13_hv_nmos w=4u l=0.5u
XMP11 l1 l1b VB VB sg13_hv_pmos w=0.5u l=0.5u
XMP12 l1b l1 VB VB sg13_hv_pmos w=0.5u l=0.5u
* l1 = NOT BL1 and l1b = BL1 on VB; predriver p1 = NOT l1b, BST1 = NOT p1
XP1P p1 l1b VB VB sg13_hv_pmos w=4u l=0.5u
XP1N p1 l1b VSS VSS sg13_hv_nmos w=2u l=0.5u
* final: three boost caps (about 1.1 pF) and wiring: 10-90 % in about 1.5 ns
* at ss_cold
XF1P BST1 p1 VB VB sg13_hv_pmos w=30u l=0.5u ng=6
XF1N BST1 p1 VSS VSS sg13_hv_nmos w=12u l=0.5u ng=2

* ---- BST2: the same on BL2
XIC1P bl2b BL2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XIC1N bl2b BL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN21 l2 BL2 VSS VSS sg13_hv_nmos w=4u l=0.5u
XMN22 l2b bl2b VSS VSS sg13_hv_nmos w=4u l=0.5u
XMP21 l2 l2b VB VB sg13_hv_pmos w=0.5u l=0.5u
XMP22 l2b l2 VB VB sg13_hv_pmos w=0.5u l=0.5u
XP2P p2 l2b VB VB sg13_hv_pmos w=4u l=0.5u
XP2N p2 l2b VSS VSS sg13_hv_nmos w=2u l=0.5u
* final: two boost caps (about 0.8 pF)
XF2P BST2 p2 VB VB sg13_hv_pmos w=24u l=0.5u ng=4
XF2N BST2 p2 VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2

* ---- far-end senses (DR13): PMOS 2 um against a 0.5 um NMOS, so the
* output stays high until BST is within about |Vthp| of VB (a 0.3 um / 2 um
* NMOS tripped only at 0.99 VB and took 4 ns at ss_cold)
XS1P s1 BST1 VB VB sg13_hv_pmos w=2u l=0.5u
XS1N s1 BST1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* down to VDD: hv inverter on VDD (its gate takes 0..VB); SU1 high = BST1 up
XD1P SU1 s1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XD1N SU1 s1 VSS VSS sg13_hv_nmos w=1u l=0.5u
XS2P s2 BST2 VB VB sg13_hv_pmos w=2u l=0.5u
XS2N s2 BST2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XD2P SU2 s2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XD2N SU2 s2 VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends boost
