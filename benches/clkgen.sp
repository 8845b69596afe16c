clkgen bench: four-phase sequence at the pump's pins, skipped cycle, soft start, own current
*
* clkgen drives the boost block (boost.sp, on its own supply VDDB) as in the
* macro, so BST1 and BST2 are the hv lines at the pump's boost-cap pins and
* SU1 and SU2 come back from their far-end senses (design review DR13). The
* BST crossings are taken at 75 % of their high level (the boost rail VB), the
* switch-off level: PHI must not start to fall before BST has reached it.
* CLK is the 20 MHz bench clock, 1 ns edges, through 200 Ohm into the kit's
* latch clock gate sg13g2_lgcp_1, as in the macro; CLKG is the gate's output.
* BOOSTEN comes from a kit flip-flop on the same CLK, so it changes just after
* a rising CLK edge, as the controller's does; GATE changes while CLK is high,
* where the gate's latch is closed, as the controller's registered GATE does.
* Schedule (rising CLK edge k at 5 ns + k x 50 ns, CLK 50 % 0.5 ns later):
*   edge 0       BOOSTEN low (soft start): BST1 and BST2 must stay high
*   edge 1       BOOSTEN rises (its flip-flop's D rose at 30 ns)
*   edges 2-11   boosted; the boost rail VB rises from its precharge (VDD)
*                to its loaded level (about 0.5 us)
*   edge 12      steady state, boosted: spacings, windows, edges, own current
*   edge 13      skipped (GATE low while CLK is low before it): CLKG parked
*                low from the fall of cycle 12 (630.5 ns) to edge 14 (705.5 ns)
*   edge 14      resume: spacings again, one clean transition on each output
* Every node starts at 0 V (uic), the boost rail included.
*
* Two loads, one after the other:
* heavy (first run, all figures but the *_light ones): per PHI two 8 pF
*   cap_cmim bottom plates with their top plates on a 2 V source, 0.6 %
*   bottom-plate and 0.3 pF wire estimates; PHI2 also the gate of S1's
*   gate-boost PMOS (sg13_hv_pmos 8 um / 0.5 um, about 20 fF); BST1 three and
*   BST2 two boost caps as in pump_core, in series with their gates' load. Slowest
*   PHI edges.
* light (second run, to 660 ns, *_light figures): in the pump every PHI edge
*   comes while the switches on both sides of its caps are off, so each top
*   plate floats on its node's estimated 0.2 pF (switch junctions, wiring) and
*   the driver sees 8 pF in series with 0.2 pF: 0.195 pF, a cap_cmim of
*   11.4 um x 11.4 um (parameter wst). Fastest edges, hence the shortest
*   spacings.
* Zero-volt sources in series with the four outputs measure the load current.

* ---- supplies: clkgen alone on VDUT, so its current is measured apart
* reltol 1e-4, as the macro decks: at the default 1e-3 the block benches' timing
* figures stood up to 0.3 ns from their values at a tenth of the step
* (design notes, note 32)
.option reltol=1e-4
VDUT vddc 0 {vdd}
VDDL vddl 0 {vdd}
VDDB vddb 0 {vdd}
VTOP top 0 2.0

* ---- clock, clock gate, BOOSTEN flip-flop (kit cells)
VCLK clks 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
RCLK clks clk 200
VRST rsts 0 pwl(0 0 2n 0 3n {vdd})
RRST rsts rstb 1k
VDB dbs 0 pwl(0 0 30n 0 31n {vdd})
RDB dbs db 1k
XFB boosten clk db rstb vddl 0 sg13g2_dfrbpq_1
VGT gates 0 pwl(0 {vdd} 615n {vdd} 616n 0 665n 0 666n {vdd})
XBG gate gates vddl 0 sg13g2_buf_2
XGC clkg clk gate vddl 0 sg13g2_lgcp_1

* ---- device under test
XDUT vddc 0 clkg boosten phi1 phi2 bl1 bl2 su1 su2 clkgen
XBST vddb 0 boosten clkg bl1 bl2 bst1 bst2 su1 su2 boost

* ---- loads; wst: 73 um for the heavy run (8 pF), 11.4 um for the light run
.param wst=73u
VM1 phi1 phi1l 0
VM2 phi2 phi2l 0
VM3 bst1 bst1l 0
VM4 bst2 bst2l 0
XC1 top phi1l cap_cmim w={wst} l={wst}
XC3 top phi1l cap_cmim w={wst} l={wst}
CB1 phi1l 0 96f $ bottom plates of C1 and C3, 0.6 % of 16 pF
CW1 phi1l 0 0.3p $ estimated wire load
XC2 top phi2l cap_cmim w={wst} l={wst}
XC4 top phi2l cap_cmim w={wst} l={wst}
CB2 phi2l 0 96f $ bottom plates of C2 and C4, 0.6 % of 16 pF
CW2 phi2l 0 0.3p $ estimated wire load
XMG top phi2l top top sg13_hv_pmos w=8u l=0.5u
* boost caps as in pump_core, each in series with its switch's gate-side
* load (gate, junctions: Cb (1 - k) / k, k = 0.8 for S1 to S4 and 0.6 for S5)
XCB1 g1 bst1l cap_cmim w=18u l=18u
XCG1 g1 0 cap_cmim w=9u l=9u
XCB3 g3 bst1l cap_cmim w=18u l=18u
XCG3 g3 0 cap_cmim w=9u l=9u
XCB5 g5 bst1l cap_cmim w=13u l=13u
XCG5 g5 0 cap_cmim w=10.6u l=10.6u
CBB1 bst1l 0 6f $ bottom plates of three boost caps, 0.6 % of 1.2 pF
CWB1 bst1l 0 50f $ estimated wire load
XCB2 g2 bst2l cap_cmim w=18u l=18u
XCG2 g2 0 cap_cmim w=9u l=9u
XCB4 g4 bst2l cap_cmim w=18u l=18u
XCG4 g4 0 cap_cmim w=9u l=9u
CBB2 bst2l 0 6f $ bottom plates of two boost caps, 0.6 % of 1.0 pF
CWB2 bst2l 0 50f $ estimated wire load

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.control
save v(phi1) v(phi2) v(bst1) v(bst2) v(bl1) v(bl2) v(boosten) v(vddc) i(vdut) i(vddb) i(vm1) i(vm2) i(vm3) i(vm4)
* ==== heavy run ====
* step cap 1 ns between edges; the edges themselves are step-controlled
tran 0.1n 745n 0 1n uic
* simulation cost of the run (time points, iterations, rejected steps);
* cycles: the run's 745 ns over the 50 ns clock period
let cycles = 745e-9/50e-9
.include benches/profile.inc

let vd = vecmax(v(vddc))
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
* as strings too, for the measures of the second run (a new plot)
set sv10 = "$&v10"
set sv50 = "$&v50"
set sv90 = "$&v90"
set svd = "$&vd"
* BST's high level (the boost rail) and its switch-off level, 75 % of it
let vbh = vecmax(v(bst2))
let vb75 = 0.75*vbh
let vb10 = 0.1*vbh
let vb90 = 0.9*vbh
set svb75 = "$&vb75"

* -- crossings (BST at 75 % of VB, PHI at 50 %): rising CLKG edge 12 (CLK 50 % at 605.5 ns), falling edge
* of cycle 12 (630.5 ns), resume edge 14 (705.5 ns)
meas tran tb1r when v(bst1)=$&vb75 rise=1 from=603n
meas tran tp2f when v(phi2)=$&v50 fall=1 from=603n
meas tran tp1r when v(phi1)=$&v50 rise=1 from=603n
meas tran tb2f when v(bst2)=$&vb75 fall=1 from=603n
meas tran tb2r when v(bst2)=$&vb75 rise=1 from=628n
meas tran tp1f when v(phi1)=$&v50 fall=1 from=628n
meas tran tp2r when v(phi2)=$&v50 rise=1 from=628n
meas tran tb1f when v(bst1)=$&vb75 fall=1 from=628n
meas tran wb1f when v(bst1)=$&vb75 fall=1 from=578n
meas tran wb2f when v(bst2)=$&v50 fall=1 from=53n
meas tran wb2r when v(bst2)=$&v50 rise=1 from=78n
meas tran rb1r when v(bst1)=$&vb75 rise=1 from=703n
meas tran rp2f when v(phi2)=$&v50 fall=1 from=703n
meas tran rp1r when v(phi1)=$&v50 rise=1 from=703n
meas tran rb2f when v(bst2)=$&vb75 fall=1 from=703n

let t_bst_phi_r = (tp2f - tb1r)*1e9
let t_gap_r = (tp1r - tp2f)*1e9
let t_guard_r = (tb2f - tp1r)*1e9
let t_bst_phi_f = (tp1f - tb2r)*1e9
let t_gap_f = (tp2r - tp1f)*1e9
let t_guard_f = (tb1f - tp2r)*1e9
let t_bst_phi_res = (rp2f - rb1r)*1e9
let t_gap_res = (rp1r - rp2f)*1e9
let t_guard_res = (rb2f - rp1r)*1e9
let sp = vector(9)
let sp[0] = t_bst_phi_r
let sp[1] = t_gap_r
let sp[2] = t_guard_r
let sp[3] = t_bst_phi_f
let sp[4] = t_gap_f
let sp[5] = t_guard_f
let sp[6] = t_bst_phi_res
let sp[7] = t_gap_res
let sp[8] = t_guard_res
let t_spacing_min = vecmin(sp)
* whole sequence, first BST up to last BST down, and the BST-low windows
* (BST2 low in the high half of cycle 12, BST1 low in the low half of cycle 11);
* the first windows after BOOSTEN rises at edge 1 (BST2 in cycle 1, and BST1's
* t_win1) must be whole windows, not runts
let t_seq_r = (tb2f - tb1r)*1e9
let t_seq_f = (tb1f - tb2r)*1e9
let t_win2 = (tb2r - tb2f)*1e9
let t_win1 = (tb1r - wb1f)*1e9
let t_win2_first = (wb2r - wb2f)*1e9

* -- 10-90 % edges in cycle 12
meas tran tr1 trig v(phi1) val=$&v10 rise=1 from=603n targ v(phi1) val=$&v90 rise=1 from=603n
meas tran tf1 trig v(phi1) val=$&v90 fall=1 from=628n targ v(phi1) val=$&v10 fall=1 from=628n
meas tran tr2 trig v(phi2) val=$&v10 rise=1 from=628n targ v(phi2) val=$&v90 rise=1 from=628n
meas tran tf2 trig v(phi2) val=$&v90 fall=1 from=603n targ v(phi2) val=$&v10 fall=1 from=603n
meas tran tbr1 trig v(bst1) val=$&vb10 rise=1 from=603n targ v(bst1) val=$&vb90 rise=1 from=603n
meas tran tbf1 trig v(bst1) val=$&vb90 fall=1 from=628n targ v(bst1) val=$&vb10 fall=1 from=628n
meas tran tbr2 trig v(bst2) val=$&vb10 rise=1 from=628n targ v(bst2) val=$&vb90 rise=1 from=628n
meas tran tbf2 trig v(bst2) val=$&vb90 fall=1 from=603n targ v(bst2) val=$&vb10 fall=1 from=603n
let t_phi1_rise = tr1*1e9
let t_phi1_fall = tf1*1e9
let t_phi2_rise = tr2*1e9
let t_phi2_fall = tf2*1e9
let t_bst1_rise = tbr1*1e9
let t_bst1_fall = tbf1*1e9
let t_bst2_rise = tbr2*1e9
let t_bst2_fall = tbf2*1e9

* -- own supply current over one whole boosted cycle, 600 to 650 ns.
* The PHI drivers' PMOS charge the storage-cap loads from VDUT; that charge
* leaves through the series sources VM1 and VM2 as positive current and
* returns to VSS through the NMOS on the falling edge (with DC top plates it
* is C x VDD a cycle, more than in the pump). Own current = mean VDUT current
* minus the mean of the positive part of the two PHI load currents: what stays
* is the chain, latches, the drivers' gate and junction charge and
* shoot-through. The boost block runs from VDDB: its current, boost-cap
* charge included, is not clkgen's (idd_boost_ua; the boost-cap charge drawn
* from VB, idd_bst_load_ua, printed apart).
let ip1 = (i(vm1) + abs(i(vm1)))/2
let ip2 = (i(vm2) + abs(i(vm2)))/2
let ip3 = (i(vm3) + abs(i(vm3)))/2
let ip4 = (i(vm4) + abs(i(vm4)))/2
let idd = -i(vdut)
let iddb = -i(vddb)
meas tran qdd integ idd from=600n to=650n
meas tran qddb integ iddb from=600n to=650n
meas tran q1 integ ip1 from=600n to=650n
meas tran q2 integ ip2 from=600n to=650n
meas tran q3 integ ip3 from=600n to=650n
meas tran q4 integ ip4 from=600n to=650n
let idd_total_ua = qdd/50n*1e6
let idd_phi_load_ua = (q1 + q2)/50n*1e6
let idd_bst_load_ua = (q3 + q4)/50n*1e6
let idd_boost_ua = qddb/50n*1e6
let idd_own_ua = (qdd - q1 - q2)/50n*1e6
* static (leakage) current while parked, CLKG low since 630.5 ns
meas tran ipark avg idd from=690n to=700n
let idd_static_ua = ipark*1e6

* -- overlap: largest min(PHI1, PHI2) in % of VDD, whole run
let n = length(time)
let pmin = (v(phi1) + v(phi2) - abs(v(phi1) - v(phi2)))/2
* after the first 3 ns (every node starts at 0 V and settles)
let v_overlap_pct = 100*vecmax(pmin*(time gt 3n))/vd
* -- lv stress: the outputs' extremes over the whole run (every node inside
* clkgen lies between its rails); the limit is 1.45 V
let omax = vector(4)
let omin = vector(4)
let omax[0] = vecmax(v(phi1))
let omax[1] = vecmax(v(phi2))
let omax[2] = vecmax(v(bl1))
let omax[3] = vecmax(v(bl2))
let omin[0] = vecmin(v(phi1))
let omin[1] = vecmin(v(phi2))
let omin[2] = vecmin(v(bl1))
let omin[3] = vecmin(v(bl2))
let v_out_max = vecmax(omax)
let v_out_min = vecmin(omin)
let v_lv_stress = v_out_max - v_out_min

* -- transitions: crossings of 10, 50 and 90 % of VDD in a window (time
* masks); a runt or glitch makes the three counts differ, or differ from the
* schedule: PHI1 and PHI2 8 each (edges 0, 1, 2, 4), BST1 5 and BST2 6
* (boosted from edge 1 on; BST1 low through the park)
let tt1 = time[1,n-1]
let wall = tt1 gt 2n
let wres = (tt1 gt 703n) and (tt1 lt 725n)
let glitch_ok = 1
let resume_ok = 1
let expect = vector(4)
let expect[0] = 28
let expect[1] = 28
let expect[2] = 25
let expect[3] = 26
let k = 0
foreach sig phi1 phi2 bst1 bst2
  let x10 = abs((v($sig) gt v10)[1,n-1] - (v($sig) gt v10)[0,n-2])
  let x50 = abs((v($sig) gt v50)[1,n-1] - (v($sig) gt v50)[0,n-2])
  let x90 = abs((v($sig) gt v90)[1,n-1] - (v($sig) gt v90)[0,n-2])
  let c10 = mean(x10*wall)*(n-1)
  let c50 = mean(x50*wall)*(n-1)
  let c90 = mean(x90*wall)*(n-1)
  let r10 = mean(x10*wres)*(n-1)
  let r50 = mean(x50*wres)*(n-1)
  let r90 = mean(x90*wres)*(n-1)
  echo $sig crossings of 10/50/90 %: whole run $&c10 $&c50 $&c90, resume $&r10 $&r50 $&r90
  let e = expect[k]
  if (abs(c10 - e) gt 0.1) or (abs(c50 - e) gt 0.1) or (abs(c90 - e) gt 0.1)
    let glitch_ok = 0
  end
  if (abs(r10 - 1) gt 0.1) or (abs(r50 - 1) gt 0.1) or (abs(r90 - 1) gt 0.1)
    let resume_ok = 0
  end
  let k = k + 1
end
if t_win2_first lt 0.95*t_win2
  let glitch_ok = 0
end

* -- parked levels, 655 to 704 ns (CLKG low since 630.5 ns; the falling
* sequence takes up to 14 ns at ss_cold), and the resume:
* one clean transition each, in the right order
let wpark = (time gt 655n) and (time lt 704n)
let notp = 1 - wpark
let phi2_park_min = vecmin(v(phi2)*wpark + vd*notp)
let bst2_park_min = vecmin(v(bst2)*wpark + vd*notp)
let phi1_park_max = vecmax(v(phi1)*wpark)
let bst1_park_max = vecmax(v(bst1)*wpark)
let park_levels = (phi2_park_min gt v90) and (bst2_park_min gt v90) and (phi1_park_max lt v10) and (bst1_park_max lt v10)
let park_ok = park_levels and resume_ok and (t_bst_phi_res gt 0) and (t_gap_res gt 0) and (t_guard_res gt 0)

* -- soft start: BST1 and BST2 above 90 % of VDD from 20 ns (the rail's
* precharge from 0 V) until BOOSTEN
* rises (edge 1, 55.5 ns), through both halves of cycle 0; BOOSTEN must then
* be high at 60 ns
let wsoft = (time gt 20n) and (time lt 55.5n)
let nots = 1 - wsoft
let bst_soft_min = vecmin((v(bst1) + v(bst2) - abs(v(bst1) - v(bst2)))/2*wsoft + vd*nots)
meas tran ben find v(boosten) at=60n
let soft_ok = (bst_soft_min gt v90) and (ben gt v90)

print t_bst_phi_r t_gap_r t_guard_r t_bst_phi_f t_gap_f t_guard_f
print t_bst_phi_res t_gap_res t_guard_res t_spacing_min t_seq_r t_seq_f
print t_win1 t_win2 t_win2_first v_overlap_pct v_out_max v_out_min v_lv_stress
print t_phi1_rise t_phi1_fall t_phi2_rise t_phi2_fall
print t_bst1_rise t_bst1_fall t_bst2_rise t_bst2_fall
print idd_own_ua idd_total_ua idd_phi_load_ua idd_bst_load_ua idd_boost_ua idd_static_ua
print park_ok soft_ok glitch_ok

* ==== light run: the same to 145 ns with the storage caps as seen in the pump
alterparam wst=11.4u
reset
tran 0.1n 660n 0 1n uic
* simulation cost of the run (time points, iterations, rejected steps);
* cycles: the run's 660 ns over the 50 ns clock period
let cycles = 660e-9/50e-9
.include benches/profile.inc
meas tran kb1r when v(bst1)=$svb75 rise=1 from=603n
meas tran kp2f when v(phi2)=$sv50 fall=1 from=603n
meas tran kp1r when v(phi1)=$sv50 rise=1 from=603n
meas tran kb2f when v(bst2)=$svb75 fall=1 from=603n
meas tran kb2r when v(bst2)=$svb75 rise=1 from=628n
meas tran kp1f when v(phi1)=$sv50 fall=1 from=628n
meas tran kp2r when v(phi2)=$sv50 rise=1 from=628n
meas tran kb1f when v(bst1)=$svb75 fall=1 from=628n
meas tran ktr1 trig v(phi1) val=$sv10 rise=1 from=603n targ v(phi1) val=$sv90 rise=1 from=603n
let t_bst_phi_r_light = (kp2f - kb1r)*1e9
let t_gap_r_light = (kp1r - kp2f)*1e9
let t_guard_r_light = (kb2f - kp1r)*1e9
let t_bst_phi_f_light = (kp1f - kb2r)*1e9
let t_gap_f_light = (kp2r - kp1f)*1e9
let t_guard_f_light = (kb1f - kp2r)*1e9
let sk = vector(6)
let sk[0] = t_bst_phi_r_light
let sk[1] = t_gap_r_light
let sk[2] = t_guard_r_light
let sk[3] = t_bst_phi_f_light
let sk[4] = t_gap_f_light
let sk[5] = t_guard_f_light
let t_spacing_min_light = vecmin(sk)
let t_phi1_rise_light = ktr1*1e9
let kmin = (v(phi1) + v(phi2) - abs(v(phi1) - v(phi2)))/2
let v_overlap_pct_light = 100*vecmax(kmin)/$svd
print t_bst_phi_r_light t_gap_r_light t_guard_r_light
print t_bst_phi_f_light t_gap_f_light t_guard_f_light
print t_spacing_min_light t_phi1_rise_light v_overlap_pct_light
.endc
.end
