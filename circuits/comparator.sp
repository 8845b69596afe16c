* gaterail comparator: FB (INP) against VREF (INN), sampled on the rising CLK edge.
* SKIP = 1 when INP > INN at the edge; the SR latch holds it for the whole cycle,
* through the StrongARM's reset (CLK low), until the next decision.
*
* Topology: static preamp -> StrongARM latch -> two inverters a side -> NAND SR latch.
* A StrongARM with its input pair on INP/INN failed here: each edge its tail
* pulls the pair's sources down by about 0.5 V and the pair draws about 10 fC
* from its gates. FB (about 200 kOhm with 0.3 pF) and VREF (10 kOhm with 2 pF)
* are far from equal, so this common-mode charge turned into about 30 mV of
* differential error during the decision and a 20 mV residue at the next one.
* The preamp's pair runs at constant current, cascoded, so the inputs see
* almost nothing of the latch; its gain of about 4 divides the latch's offset.
*
* Offset (kit Pelgrom figure, delvto 3.9 mV*um per lv NMOS):
*   preamp pair   W*L = 10 um2  sigma(dVT) = 3.9*sqrt(2/10)  = 1.7 mV
*   latch pair    W*L = 1 um2   5.5 mV / preamp gain 4       = 1.4 mV
*   latch cross-coupled pairs and load resistors, referred   < 0.7 mV
*   total about 2.7 mV (target < 5 mV); see the bench's mismatch runs.
* Supply current at tt, 20 MHz: 3.3 uA static (preamp), 1.1 uA switching.
* lv devices only; no node sees more than VDD (1.32 V at most).
.subckt comparator INP INN CLK SKIP VDD VSS

* --- preamp: NMOS pair at about 1.6 uA a side, moderate inversion --------------
* W*L = 10 um2 sets the offset; L = 2.5 um keeps Cgd (the only kickback path
* left) at about 1 fF
XA1 DN INP AS VSS sg13_lv_nmos w=4u l=2.5u
XA2 DP INN AS VSS sg13_lv_nmos w=4u l=2.5u
* cascodes, gate at VDD: each clock edge kicks AN/AP down by about 0.4 V (the
* latch pair's gate charge); without them that swing reached FB through the
* pair's Cgd as a 10 mV spike (FB behind the tap tree has only about 60 fF)
XC1 AN VDD DN VSS sg13_lv_nmos w=2u l=0.3u
XC2 AP VDD DP VSS sg13_lv_nmos w=2u l=0.3u
* tail: a long NMOS with its gate at VDD, in triode, acting as a resistor;
* 3.3 uA at tt, 2.7 uA at ss_cold, 3.4 uA at ff_hot (no bias line in the macro)
XAT AS VDD VSS VSS sg13_lv_nmos w=0.3u l=8u
* loads: 167 kOhm a side of rppd, four equal 80 um units in series (matching);
* gain gm*R of about 4, output common mode about VDD - 0.27 V, which gives the
* latch pair a full overdrive; output time constant about 5 ns
XRL1 VDD AN1 VSS rppd w=0.5u l=80u
XRL2 AN1 AN2 VSS rppd w=0.5u l=80u
XRL3 AN2 AN3 VSS rppd w=0.5u l=80u
XRL4 AN3 AN VSS rppd w=0.5u l=80u
XRL5 VDD AP1 VSS rppd w=0.5u l=80u
XRL6 AP1 AP2 VSS rppd w=0.5u l=80u
XRL7 AP2 AP3 VSS rppd w=0.5u l=80u
XRL8 AP3 AP VSS rppd w=0.5u l=80u

* --- StrongARM latch: AP above AN (INP above INN) pulls OA low ----------------
* input pair W*L = 1 um2: its offset is divided by the preamp gain; not larger, as
* its gate charge is what kicks AP/AN at each edge
XM1 XP AP CS VSS sg13_lv_nmos w=2u l=0.5u
XM2 XN AN CS VSS sg13_lv_nmos w=2u l=0.5u
* kick cancellers: MOS caps with gates on AP/AN and source/drain on CLK. At the
* rising edge their channels vanish and hand back about the charge that the
* latch pair draws from AP/AN as CS falls (and the reverse at the falling edge)
XK1 CLK AP CLK VSS sg13_lv_nmos w=1.2u l=0.5u
XK2 CLK AN CLK VSS sg13_lv_nmos w=1.2u l=0.5u
* tail switch: narrow, so the input pair integrates for a while before the
* cross-coupled pairs take over (more gain before regeneration)
XMT CS CLK VSS VSS sg13_lv_nmos w=0.3u l=1u
* cross-coupled pairs: L = 0.5 um for matching; regeneration is still well
* under 1 ns at ss_cold
XM3 OA OB XP VSS sg13_lv_nmos w=2u l=1u
XM4 OB OA XN VSS sg13_lv_nmos w=2u l=1u
XM5 OA OB VDD VDD sg13_lv_pmos w=2u l=1u
XM6 OB OA VDD VDD sg13_lv_pmos w=2u l=1u
* reset while CLK is low: outputs and pair drains to VDD (no memory between
* cycles); minimum size, they have 25 ns
XP1 OA CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP2 OB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP3 XP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP4 XN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* --- output buffers: two inverters a side, so OA and OB see the same load ------
* whatever the latch holds. A latch one inverter away still biased each
* decision against the previous one by about 0.5 mV at ff_hot (its input
* capacitance follows its state and reaches OA/OB through the inverter's Cgd).
XIAN SA OA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIAP SA OA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XIBN SB OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIBP SB OB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XJAN SAN SA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XJAP SAN SA VDD VDD sg13_lv_pmos w=1u l=0.13u
XJBN SBN SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XJBP SBN SB VDD VDD sg13_lv_pmos w=1u l=0.13u

* --- NAND SR latch: SAN low sets Q (SKIP = 1), SBN low resets it ---------------
* in reset SAN = SBN = 1 and the latch holds
XNA1 Q SAN NA VSS sg13_lv_nmos w=1u l=0.13u
XNA2 NA QB VSS VSS sg13_lv_nmos w=1u l=0.13u
XPA1 Q SAN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPA2 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XNB1 QB SBN NB VSS sg13_lv_nmos w=1u l=0.13u
XNB2 NB Q VSS VSS sg13_lv_nmos w=1u l=0.13u
XPB1 QB SBN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPB2 QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* --- output inverter: drives SKIP, keeps the load off the latch ----------------
XNO SKIP QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPO SKIP QB VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends comparator
