regulation: whole macro in regulation, 50 uA into 200 pF, trim code 8
* Steady-state bench (specification, section The product): the nodes start
* precharged near regulation and the figures are taken over 30 whole clock
* cycles after 0.5 us of settling. Prints regulating (1 when the comparator
* skipped at least one cycle in the last 10 of the window, so the loop holds
* VOUT, else 0) and, only when regulating, vout_mean (V), ripple_pp (V),
* efficiency (%, output power into the load over all power from VDD) and
* idd (mA): out of regulation the precharged decap only discharges and those
* figures would describe its droop. Always prints vout_end (mean of the last
* 10 cycles, V) and the worst hv and lv device voltages (V).
.include benches/macro_sources.inc
.include benches/precharge.inc
VRF vref_s 0 0.6
* EN rises after two clock cycles, so the controller captures the trim code
VEN en_s 0 pwl(0 0 100n 0 101n {vdd})
VT0 t0_s 0 0
VT1 t1_s 0 0
VT2 t2_s 0 0
VT3 t3_s 0 {vdd}
* The tile: its 200 pF decap and the 50 uA that its switches' gates draw
CL vout 0 200p
IL vout 0 50u
.tran 0.2n 2.025u
.control
save v(vout) v(vdd) i(vdd) v(xdut.skip) v(xdut.xpc.n1) v(xdut.xpc.n2) v(xdut.xpc.n3) v(xdut.xpc.n4)
+ v(xdut.xpc.xs1.g) v(xdut.xpc.xs2.g) v(xdut.xpc.xs3.g) v(xdut.xpc.xs4.g) v(xdut.xpc.xs5.g)
+ v(xdut.xpc.xs1.nw) v(xdut.xpc.xs2.nw) v(xdut.xpc.xs3.nw) v(xdut.xpc.xs4.nw) v(xdut.xpc.xs5.nw)
run
* the stage nodes' means, which set the precharge (benches/precharge.inc)
meas tran n1_mean avg v(xdut.xpc.n1) from=1.025e-6 to=2.025e-6
meas tran n2_mean avg v(xdut.xpc.n2) from=1.025e-6 to=2.025e-6
meas tran n3_mean avg v(xdut.xpc.n3) from=1.025e-6 to=2.025e-6
meas tran n4_mean avg v(xdut.xpc.n4) from=1.025e-6 to=2.025e-6
* 30 whole cycles of the 20 MHz clock
let tm0 = 0.525e-6
let tm1 = 2.025e-6
meas tran vmean avg v(vout) from=$&tm0 to=$&tm1
meas tran vend avg v(vout) from=1.525e-6 to=$&tm1
let vout_end = vend
print vout_end
meas tran skip_max max v(xdut.skip) from=1.525e-6 to=$&tm1
let regulating = skip_max gt 0.5*v(vdd)[0]
print regulating
meas tran vout_max max v(vout) from=$&tm0 to=$&tm1
meas tran vout_min min v(vout) from=$&tm0 to=$&tm1
let pin = -v(vdd)*i(vdd)
meas tran pvdd avg pin from=$&tm0 to=$&tm1
meas tran idd_a avg i(vdd) from=$&tm0 to=$&tm1
if regulating
  let vout_mean = vmean
  print vout_mean
  let ripple_pp = vout_max - vout_min
  print ripple_pp
  let idd = -idd_a*1e3
  print idd
  let efficiency = 100*vmean*50e-6/pvdd
  print efficiency
else
  echo "not in regulation: no cycle skipped in the last 10 of the window"
end
.include benches/stress.inc
.endc
.end
