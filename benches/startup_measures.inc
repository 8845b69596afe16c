* Start-up measures shared by benches/startup.sp and benches/startup_cut.sp
* (.control lines, after run and benches/stress.inc, over [tm0, tm1]):
* S5 in start-up (design review DR14): its largest |Vgs| and the largest
* oxide voltage of its gate-boost PMOS, between its gate (N4) and the switch
* gate or VOUT; the boost rail's least value once boosting (from 1 us on).
* Prints vgs_s5_max, vox_mb5_max, vb_min_boosting (V).
let vgs5 = max(v(xdut.xpc.n4)-v(xdut.xpc.g5), v(vout)-v(xdut.xpc.g5))
meas tran vgs_s5_max max vgs5 from=$&tm0 to=$&tm1
let vox5 = max(abs(v(xdut.xpc.n4)-v(xdut.xpc.g5)), abs(v(xdut.xpc.n4)-v(vout)))
meas tran vox_mb5_max max vox5 from=$&tm0 to=$&tm1
meas tran vb_min_boosting min v(xdut.xbst.vb) from=1e-6 to=$&tm1
