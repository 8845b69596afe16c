* clkgen: four-phase non-overlapping clock generator for the pump (sg13_lv only,
* 1.2 V domain; every node lies between VDD and VSS)
*
* CLKG high: side 1 on: PHI1 high, BL2 low (BST2 low: S2 S4 conduct).
* CLKG low : side 2 on: PHI2 high, BL1 low (BST1 low: S1 S3 S5 conduct); parked.
* BL1 and BL2 are the lv boost phases; the boost block (boost.sp) shifts them
* to BST1 and BST2 on its rail VB and returns SU1 and SU2, high once BST1 and
* BST2 are seen up at the switch-off level at their far ends (design review
* DR13). The order below is that of BST at the pump, not of BL.
* CLKG rising : BST1 up -> PHI2 down -> gap -> PHI1 up -> guard -> BST2 down.
* CLKG falling: BST2 up -> PHI1 down -> gap -> PHI2 up -> guard -> BST1 down.
*
* Each side is one half of a cross-coupled NOR pair, x = NOR(clock, fb of the
* other side), followed by its delay chain and drivers:
*   turn-off: x falls -> BL up at once (NAND4, two inverters) -> BST up (boost
*             block) -> SU high -> RC delay Dd -> PHI down (PHI input = x OR
*             NOT(SU delayed)): PHI cannot fall before the switches are off,
*             however slow the hv path is against the lv one.
*   turn-on : the other side's PHI node sensed low, plus RC delay Df (fb)
*             -> x rises -> PHI up (taper) -> this PHI node sensed high, plus
*             RC delay Dg -> BST down.
* Gap and guard are counted from the PHI nodes themselves, so a lighter or
* heavier pump load cannot make PHI1 and PHI2 overlap or drop BST before its PHI
* is up. The spacings are shortest with the pump's real, light load (the top
* plates float during every PHI edge): Df and Dg are sized for gap and guard
* of 1.5 ns or more there at ff_hot (architecture, section Pump), and no
* longer, since at ss_cold the same chain is 2.7 times slower and the
* sequence takes from the conduction window (clkgen bench: gap and guard
* 1.54 / 1.58 ns at ff_hot light; sequence 12.4 ns and window 12.6 ns at
* ss_cold heavy). The explicit delays are rppd + MIM RC, which spread less
* over process and temperature than gate delays.
* BOOSTEN: a latch per side passes BOOSTEN only while that side is off, so a
* BOOSTEN edge can only add or drop a whole BST window, never cut one short;
* BOOSTEN also enters the NAND4 directly, so BOOSTEN low holds BL1 and BL2
* (and so BST1 and BST2) high at once, whatever state the latches power up in.
* Own current about 31 uA at tt, 20 MHz (first cut, with lv BST drivers: 33
* uA): 24 uA of it is the PHI finals' gate, junction and crossover charge
* (sized by the 1.5 ns edge at ss_cold into 16.5 pF), 4 uA the six RC delays.
.subckt clkgen VDD VSS CLKG BOOSTEN PHI1 PHI2 BL1 BL2 SU1 SU2

* ---- clock input: CLKGB for side 1 (CLKG comes from sg13g2_lgcp_1: keep it light)
XMIP CLKGB CLKG VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN CLKGB CLKG VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ===================== side 1: PHI1 and BST2 ==============================
* NOR half: x1 = NOR(CLKGB, fb2); series PMOS three times the NMOS width
XN1P1 n1s CLKGB VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XN1P2 x1 fb2 n1s VDD sg13_lv_pmos w=1.5u l=0.13u
XN1N1 x1 CLKGB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN1N2 x1 fb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* x1b: latch clock
XI1P x1b x1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI1N x1b x1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Dd (BST2 sensed up -> PHI1 down): about 20 kOhm with its own distributed
* C and 13.5 fF of MIM, the guard after the sense (0.5 ns at tt; the sense
* itself waits for BST at the switch-off level)
XRD1 SU2 rd1 VSS rppd w=0.5u l=40u
XCD1 rd1 VSS cap_cmim w=3u l=3u
CPD1 rd1 VSS 0.5f $ estimated wire load
XD1P xd1 rd1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XD1N xd1 rd1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* pb1 = NOR(x1, xd1): PHI1 rises with x1 and falls Dd after SU2 rises
XP1P1 p1s x1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP1P2 pb1 xd1 p1s VDD sg13_lv_pmos w=1.5u l=0.13u
XP1N1 pb1 x1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP1N2 pb1 xd1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* PHI1 taper, fan-out about 6 a stage: 4.9 um -> 2 x 10 um -> 180 um
XT1AP t1a pb1 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=2
XT1AN t1a pb1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=2
* split gate: g1p rises fast, falls slower (strong P, weak N) and g1n falls
* fast, rises slower (strong N, weak P), so each final device turns off before
* the other turns on: no crossover current through 180 um of final stage
XT1BP g1p t1a VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XT1BN g1p t1a VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XT1DP g1n t1a VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XT1DN g1n t1a VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* PHI1 final: 2 x 8 pF bottom plates (16.5 pF with wire, 18 pF at cap wcs):
* 10-90 % in 1.45 ns at ss_cold; on-resistance about 16 Ohm up and 12 Ohm down
* at tt (22 / 15 Ohm at ss_cold): 0.2 mA of pump current drops a few mV
XT1CP PHI1 g1p VDD VDD sg13_lv_pmos w=130u l=0.13u ng=26
XT1CN PHI1 g1n VSS VSS sg13_lv_nmos w=50u l=0.13u ng=10
* sense PHI1 low: trips near 0.4 VDD (strong N; weak long P keeps the
* crossover current small on PHI1's slow edges) -> Df -> fb1 high until PHI1
* is down; Df sets the gap: 1.54 ns at ff_hot with the light load, 4.2 ns at
* ss_cold heavy (105 um gave 1.80 and 4.55 ns: the window was 11.87 ns)
XS1LP sl1 PHI1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XS1LN sl1 PHI1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XRF1 sl1 rf1 VSS rppd w=0.5u l=80u
XCF1 rf1 VSS cap_cmim w=3u l=3u
CPF1 rf1 VSS 0.5f $ estimated wire load
XF1P fb1 rf1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XF1N fb1 rf1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* sense PHI1 high: trips near 0.56 VDD (strong P, weak long N) -> Dg -> hi1;
* Dg sets the guard: 1.58 ns at ff_hot with the light load, 3.3 ns at
* ss_cold heavy (100 um gave 1.79 and 3.67 ns)
XS1HP sh1 PHI1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XS1HN sh1 PHI1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XRG1 sh1 rg1 VSS rppd w=0.5u l=75u
XCG1 rg1 VSS cap_cmim w=3u l=3u
CPG1 rg1 VSS 0.5f $ estimated wire load
XG1P hi1 rg1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XG1N hi1 rg1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* BOOSTEN latch: clocked inverter in, transparent while x1 is low (side off),
* clocked inverter feedback holds while x1 is high; en1 = latched BOOSTEN
XL1P1 l1a BOOSTEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XL1P2 l1 x1 l1a VDD sg13_lv_pmos w=0.5u l=0.13u
XL1N2 l1 x1b l1b VSS sg13_lv_nmos w=0.3u l=0.13u
XL1N1 l1b BOOSTEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XL1P3 l1c en1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XL1P4 l1 x1b l1c VDD sg13_lv_pmos w=0.3u l=0.13u
XL1N4 l1 x1 l1d VSS sg13_lv_nmos w=0.3u l=0.13u
XL1N3 l1d en1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XE1P en1 l1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XE1N en1 l1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* nb1 = NAND4(x1, hi1, en1, BOOSTEN): x1 on the widest PMOS for a fast BST2 rise
* at turn-off; x1 at the top of the stack, BOOSTEN (static) at the bottom
XB1P1 nb1 x1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XB1P2 nb1 hi1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB1P3 nb1 en1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB1P4 nb1 BOOSTEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB1N1 nb1 x1 b1s1 VSS sg13_lv_nmos w=1.5u l=0.13u
XB1N2 b1s1 hi1 b1s2 VSS sg13_lv_nmos w=1.5u l=0.13u
XB1N3 b1s2 en1 b1s3 VSS sg13_lv_nmos w=1.5u l=0.13u
XB1N4 b1s3 BOOSTEN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* BL2 buffer: two inverters into the boost block's level shifter and doubler
* inputs (about 30 fF with wire): sub-ns edges at ss_cold
XU1AP u1a nb1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XU1AN u1a nb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XU1BP BL2 u1a VDD VDD sg13_lv_pmos w=3u l=0.13u
XU1BN BL2 u1a VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* ===================== side 2: PHI2 and BST1 ==============================
* the same as side 1, with CLKG for CLKGB, fb1 for fb2 and SU1 for SU2
XN2P1 n2s CLKG VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XN2P2 x2 fb1 n2s VDD sg13_lv_pmos w=1.5u l=0.13u
XN2N1 x2 CLKG VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN2N2 x2 fb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI2P x2b x2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI2N x2b x2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRD2 SU1 rd2 VSS rppd w=0.5u l=40u
XCD2 rd2 VSS cap_cmim w=3u l=3u
CPD2 rd2 VSS 0.5f $ estimated wire load
XD2P xd2 rd2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XD2N xd2 rd2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2P1 p2s x2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XP2P2 pb2 xd2 p2s VDD sg13_lv_pmos w=1.5u l=0.13u
XP2N1 pb2 x2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XP2N2 pb2 xd2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XT2AP t2a pb2 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=2
XT2AN t2a pb2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=2
XT2BP g2p t2a VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XT2BN g2p t2a VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XT2DP g2n t2a VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XT2DN g2n t2a VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* PHI2 final: as PHI1 (PHI2 also drives S1's gate-boost PMOS gate, 20 fF)
XT2CP PHI2 g2p VDD VDD sg13_lv_pmos w=130u l=0.13u ng=26
XT2CN PHI2 g2n VSS VSS sg13_lv_nmos w=50u l=0.13u ng=10
XS2LP sl2 PHI2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XS2LN sl2 PHI2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XRF2 sl2 rf2 VSS rppd w=0.5u l=80u
XCF2 rf2 VSS cap_cmim w=3u l=3u
CPF2 rf2 VSS 0.5f $ estimated wire load
XF2P fb2 rf2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XF2N fb2 rf2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XS2HP sh2 PHI2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XS2HN sh2 PHI2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XRG2 sh2 rg2 VSS rppd w=0.5u l=75u
XCG2 rg2 VSS cap_cmim w=3u l=3u
CPG2 rg2 VSS 0.5f $ estimated wire load
XG2P hi2 rg2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XG2N hi2 rg2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XL2P1 l2a BOOSTEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XL2P2 l2 x2 l2a VDD sg13_lv_pmos w=0.5u l=0.13u
XL2N2 l2 x2b l2b VSS sg13_lv_nmos w=0.3u l=0.13u
XL2N1 l2b BOOSTEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XL2P3 l2c en2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XL2P4 l2 x2b l2c VDD sg13_lv_pmos w=0.3u l=0.13u
XL2N4 l2 x2 l2d VSS sg13_lv_nmos w=0.3u l=0.13u
XL2N3 l2d en2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XE2P en2 l2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XE2N en2 l2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB2P1 nb2 x2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XB2P2 nb2 hi2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB2P3 nb2 en2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB2P4 nb2 BOOSTEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XB2N1 nb2 x2 b2s1 VSS sg13_lv_nmos w=1.5u l=0.13u
XB2N2 b2s1 hi2 b2s2 VSS sg13_lv_nmos w=1.5u l=0.13u
XB2N3 b2s2 en2 b2s3 VSS sg13_lv_nmos w=1.5u l=0.13u
XB2N4 b2s3 BOOSTEN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* BL1 buffer: as BL2
XU2AP u2a nb2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XU2AN u2a nb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XU2BP BL1 u2a VDD VDD sg13_lv_pmos w=3u l=0.13u
XU2BN BL1 u2a VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends clkgen
