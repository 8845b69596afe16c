regulation: whole macro in regulation, 50 uA into 200 pF, trim code 8
* Steady-state bench (specification, section The product): the nodes start
* precharged near regulation and the figures are taken over whole limit
* cycles of the skipping loop after 0.5 us of settling (benches/limit_cycle.inc:
* from the first resume edge after 0.525 us to the last one in the run).
* Prints regulating (1 when the comparator skipped at least one cycle in the
* last 10 of the run, so the loop holds VOUT, else 0) and, only when
* regulating, vout_mean (V), ripple_pp (V), efficiency (%, output power into
* the load plus the decap's stored-energy change, over all power from VDD)
* and idd (mA): out of regulation the precharged decap only discharges and
* those figures would describe its droop. Always prints vout_end (mean of the
* last 10 cycles, V) and the worst hv and lv device voltages (V).
.include benches/macro_sources.inc
.include benches/regulation_fixture.inc
* 60 clock cycles: the limit cycles last several clock cycles, and 40 left
* only 17 cycles between the first and the last resume edge after 0.525 us
* (34 cycles in this run, regulation tt); time step up to 0.5 ns
* (half a clock edge; between edges the step follows the truncation error)
.tran 0.5n 3.025u 0 0.5n
.control
* only the measured nodes: VOUT, the supply, SKIP, the switches' nodes for
* the hv stress, clkgen's outputs and the divider's tree for the lv stress
save i(vdd)
.include benches/macro_saves.inc
run
* simulation cost of the run (time points, iterations, rejected steps)
let cycles = 60
.include benches/profile.inc
* the stage nodes' means, which set the precharge (benches/precharge.inc)
meas tran n1_mean avg v(xdut.xpc.n1) from=2.025e-6 to=3.025e-6
meas tran n2_mean avg v(xdut.xpc.n2) from=2.025e-6 to=3.025e-6
meas tran n3_mean avg v(xdut.xpc.n3) from=2.025e-6 to=3.025e-6
meas tran n4_mean avg v(xdut.xpc.n4) from=2.025e-6 to=3.025e-6
let tm0 = 0.525e-6
let tm1 = 3.025e-6
meas tran vend avg v(vout) from=2.525e-6 to=$&tm1
let vout_end = vend
print vout_end
meas tran skip_max max v(xdut.skip) from=2.525e-6 to=$&tm1
let regulating = skip_max gt 0.5*v(vdd)[0]
print regulating
if regulating
  let t_from = tm0
  let cdecap = 200e-12
  let iload = @il[dc]
.include benches/limit_cycle.inc
else
  echo "not in regulation: no cycle skipped in the last 10 of the run"
end
.include benches/stress.inc
.include benches/lv_stress.inc
* VOUT, SKIP and the supply current for the datasheet's plots, in its own runs
if @vwv[dc] > 0.5
  wrdata datasheet_regulation.txt v(vout) v(xdut.skip) i(vdd)
end
.endc
.end
