* Steady-state figures over whole limit cycles of the skipping loop (.control
* lines, included after run). A fixed window starts and ends at arbitrary
* points of the skip pattern, and the energy that the decap gains or loses in
* it would count as input or as loss (architecture, section Benches). The
* window here runs from one resume edge to the last one in the run: a falling
* edge of SKIP, the decision after which the next clock cycle pumps again,
* so both ends sit at the same point of the pattern, whole clock cycles apart.
* Needs t_from (s, the earliest start of the window), cdecap (F, the decap on
* VOUT), iload (A, the load current) and the vectors v(vout), v(xdut.skip),
* v(vdd), i(vdd). Prints vout_mean (V), ripple_pp (V), idd (mA) and
* efficiency (%): output power into the load plus the decap's stored-energy
* change over the window, over all power from VDD,
*   efficiency = (vout_mean iload + cdecap (V_end^2 - V_start^2) / (2 T)) / P_VDD.
* The stage caps' stored energy is left out: at both ends the phases are in
* the same parked state, so only the stage nodes' drift between two resume
* edges counts, C V dV = 8 pF x 2 V x 10 mV = 0.16 pJ a stage for 10 mV,
* under 0.5 % of the output energy of a 1 us window (150 uW x 1 us).
* Fewer than two resume edges after t_from: an error and no figure.
let lc_vth = 0.5*v(vdd)[0]
meas tran lc_t0 when v(xdut.skip)=$&lc_vth fall=1 td=$&t_from
meas tran lc_t1 when v(xdut.skip)=$&lc_vth fall=last
let lc_ok = 0
if lc_t1 gt (lc_t0 + 1e-9)
  let lc_ok = 1
end
if lc_ok
  let lc_w = lc_t1 - lc_t0
  print lc_w
  meas tran lc_vmean avg v(vout) from=$&lc_t0 to=$&lc_t1
  meas tran lc_vmax max v(vout) from=$&lc_t0 to=$&lc_t1
  meas tran lc_vmin min v(vout) from=$&lc_t0 to=$&lc_t1
  meas tran lc_v0 find v(vout) at=$&lc_t0
  meas tran lc_v1 find v(vout) at=$&lc_t1
  let lc_pin = -v(vdd)*i(vdd)
  meas tran lc_pvdd avg lc_pin from=$&lc_t0 to=$&lc_t1
  meas tran lc_idd avg i(vdd) from=$&lc_t0 to=$&lc_t1
  let lc_de = 0.5*cdecap*(lc_v1*lc_v1 - lc_v0*lc_v0)
  let vout_mean = lc_vmean
  print vout_mean
  let ripple_pp = lc_vmax - lc_vmin
  print ripple_pp
  let idd = -lc_idd*1e3
  print idd
  let efficiency = 100*(lc_vmean*iload + lc_de/lc_w)/lc_pvdd
  print efficiency
else
  echo "error: fewer than two resume edges (SKIP falling) after the window's start"
end
