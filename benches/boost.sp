boost: boost rail and BST drivers into pump_core's real BST load
* CK (the gated clock CLKG), BL1, BL2 and BOOSTEN from sources through 200 Ohm, 1 ns edges; PHI1 and PHI2
* through 25 Ohm into pump_core (10 pF and 50 uA on VOUT). Timing as clkgen's
* order, CLKG rising at 10 ns + k x 50 ns: BL1 up 0.5, PHI2 down 4.5, PHI1 up
* 7.5, BL2 down 9.9 ns; CLKG falling (+25 ns) mirrors it.
* Schedule: all nodes 0 V (uic); BOOSTEN low (precharge) until 112 ns, just
* after CLKG edge 2; cycles 9 to 11 skipped (CLKG parked low, 450 to 600 ns:
* BL1 low, PHI2 high, BL2 high); resume at edge 12; figures over the last four
* cycles, 960 to 1160 ns.
* Prints vb_min, vb_pre (V), t_bst1_rise, t_bst2_rise (ns, 10-90 % of VB),
* v_trip1_rel, v_trip2_rel (BST/VB at SU's 50 % crossing), idd_ua (block's own
* VDD current), hv_vmax and lv_vmax (V, whole run).
* reltol 1e-4, as the macro decks: at the default 1e-3 the block benches' timing
* figures stood up to 0.3 ns from their values at a tenth of the step
* (design notes, note 32)
.option reltol=1e-4
.param per=50n
VDDB vddb 0 {vdd}
VDD vdd 0 {vdd}
* normalised phases (1 = high), enable and skip masks
VP1 p1n 0 pulse(0 1 17.5n 1n 1n 21n {per})
VP2 p2n 0 pulse(1 0 14.5n 1n 1n 27n {per})
VL1 l1n 0 pulse(0 1 10.5n 1n 1n 33.4n {per})
VL2 l2n 0 pulse(1 0 19.9n 1n 1n 14.6n {per})
VCK ckn 0 pulse(0 1 10n 1n 1n 24n {per})
VE en 0 pwl(0 0 112n 0 113n 1)
VM sk 0 pwl(0 0 450n 0 451n 1 600n 1 601n 0)
BL1 bl1s 0 v = {vdd}*(1 - v(en)*(1 - v(l1n)*(1 - v(sk))))
BL2 bl2s 0 v = {vdd}*(1 - v(en)*(1 - v(l2n))*(1 - v(sk)))
BP1 p1s 0 v = {vdd}*v(p1n)*(1 - v(sk))
BP2 p2s 0 v = {vdd}*(v(p2n) + v(sk) - v(p2n)*v(sk))
BCK cks 0 v = {vdd}*v(ckn)*(1 - v(sk))
BEN ens 0 v = {vdd}*v(en)
RL1 bl1s bl1 200
RL2 bl2s bl2 200
REN ens boosten 200
RCK cks ck 200
RP1 p1s phi1 25
RP2 p2s phi2 25
XB vddb 0 boosten ck bl1 bl2 bst1 bst2 su1 su2 boost
XPC vdd 0 phi1 phi2 bst1 bst2 vout pump_core
CL vout 0 10p
IL vout 0 50u
.tran 1n 1160n uic
.control
save v(vddb) i(vddb) v(bst1) v(bst2) v(su1) v(su2) v(bl1) v(bl2) v(boosten) v(ck) v(xb.bl1b) v(xb.bl2b) v(xb.cka) v(xb.ckb) v(xb.ckx) v(xb.enb) v(xb.fa) v(xb.fb) v(xb.l1) v(xb.l1b) v(xb.l2) v(xb.l2b) v(xb.nwp) v(xb.pg) v(xb.pgb) v(xb.s1) v(xb.s2) v(xb.vb)
run
* simulation cost of the run (time points, iterations, rejected steps);
* cycles: the run's 1160 ns over the 50 ns clock period
let cycles = 1160e-9/50e-9
.include benches/profile.inc
meas tran vb_min min v(xb.vb) from=960n to=1160n
meas tran vb_pre find v(xb.vb) at=111n
* BST1 rises at edge 22 (BL1 at 1110.5 ns), BST2 at 1085.5 ns; levels of VB
meas tran vr1 find v(xb.vb) at=1110n
meas tran vr2 find v(xb.vb) at=1085n
let a1 = 0.1*vr1
let b1 = 0.9*vr1
let a2 = 0.1*vr2
let b2 = 0.9*vr2
meas tran tb1 trig v(bst1) val=$&a1 rise=1 from=1110n targ v(bst1) val=$&b1 rise=1 from=1110n
meas tran tb2 trig v(bst2) val=$&a2 rise=1 from=1085n targ v(bst2) val=$&b2 rise=1 from=1085n
let t_bst1_rise = tb1*1e9
let t_bst2_rise = tb2*1e9
print t_bst1_rise t_bst2_rise
* trip level: BST / VB at SU's 50 % crossing
let h = 0.5*vecmax(v(vddb))
meas tran ts1 when v(su1)=$&h rise=1 from=1110n
meas tran ts2 when v(su2)=$&h rise=1 from=1085n
meas tran vs1 find v(bst1) at=$&ts1
meas tran vs2 find v(bst2) at=$&ts2
meas tran vv1 find v(xb.vb) at=$&ts1
meas tran vv2 find v(xb.vb) at=$&ts2
let v_trip1_rel = vs1/vv1
let v_trip2_rel = vs2/vv2
let t_su1 = (ts1 - 1110.5e-9)*1e9
let t_su2 = (ts2 - 1085.5e-9)*1e9
print v_trip1_rel v_trip2_rel t_su1 t_su2
meas tran iddb avg i(vddb) from=960n to=1160n
let idd_ua = -iddb*1e6
print idd_ua
* Device stress. Every hv device's terminals are among the hv node set below
* (VB, the flying caps' tops, precharge gate and well, the level shifters,
* outputs and senses, VDD, VSS); every lv device's among the lv set (VDD,
* VSS, the lv inputs, their inverters, the flying-cap drivers, ENB). The
* spread of a set (highest node minus lowest, at each time) bounds every
* device voltage in it; the worst over the whole run, start-up included.
let hmx = v(xb.vb)
let hmx = max(hmx, v(xb.fa))
let hmx = max(hmx, v(xb.fb))
let hmx = max(hmx, v(xb.pg))
let hmx = max(hmx, v(xb.pgb))
let hmx = max(hmx, v(xb.nwp))
let hmx = max(hmx, v(xb.l1))
let hmx = max(hmx, v(xb.l1b))
let hmx = max(hmx, v(xb.l2))
let hmx = max(hmx, v(xb.l2b))
let hmx = max(hmx, v(xb.s1))
let hmx = max(hmx, v(xb.s2))
let hmx = max(hmx, v(bst1))
let hmx = max(hmx, v(bst2))
let hmx = max(hmx, v(su1))
let hmx = max(hmx, v(su2))
let hmx = max(hmx, v(vddb))
let hmn = -v(xb.vb)
let hmn = max(hmn, -v(xb.fa))
let hmn = max(hmn, -v(xb.fb))
let hmn = max(hmn, -v(xb.pg))
let hmn = max(hmn, -v(xb.pgb))
let hmn = max(hmn, -v(xb.nwp))
let hmn = max(hmn, -v(xb.l1))
let hmn = max(hmn, -v(xb.l1b))
let hmn = max(hmn, -v(xb.l2))
let hmn = max(hmn, -v(xb.l2b))
let hmn = max(hmn, -v(xb.s1))
let hmn = max(hmn, -v(xb.s2))
let hmn = max(hmn, -v(bst1))
let hmn = max(hmn, -v(bst2))
let hmn = max(hmn, -v(su1))
let hmn = max(hmn, -v(su2))
let hmn = max(hmn, -v(vddb))
let hmn = max(hmn, 0*v(vddb))
let hspread = hmx + hmn
meas tran hv_vmax max hspread from=0 to=1160n
let lmx = v(vddb)
let lmx = max(lmx, v(ck))
let lmx = max(lmx, v(bl1))
let lmx = max(lmx, v(bl2))
let lmx = max(lmx, v(boosten))
let lmx = max(lmx, v(xb.ckx))
let lmx = max(lmx, v(xb.cka))
let lmx = max(lmx, v(xb.ckb))
let lmx = max(lmx, v(xb.bl1b))
let lmx = max(lmx, v(xb.bl2b))
let lmx = max(lmx, v(xb.enb))
let lmn = -v(vddb)
let lmn = max(lmn, -v(ck))
let lmn = max(lmn, -v(bl1))
let lmn = max(lmn, -v(bl2))
let lmn = max(lmn, -v(boosten))
let lmn = max(lmn, -v(xb.ckx))
let lmn = max(lmn, -v(xb.cka))
let lmn = max(lmn, -v(xb.ckb))
let lmn = max(lmn, -v(xb.bl1b))
let lmn = max(lmn, -v(xb.bl2b))
let lmn = max(lmn, -v(xb.enb))
let lmn = max(lmn, 0*v(vddb))
let lspread = lmx + lmn
meas tran lv_vmax max lspread from=0 to=1160n
.endc
.end
