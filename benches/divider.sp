divider: tap ratios over the 16 codes, step response and current
* VOUT from a 3.0 V source through 100 Ohm (the decap holds the real VOUT);
* the code from DC sources; FB loaded by the comparator that reads it, its
* INN on 0.6 V through 10 kOhm and 2 pF, clocked at 20 MHz in the transient.
* Prints ratio_err_max_pct (worst |FB/VOUT / ideal - 1| over the codes, DC,
* in %), monotonic (1 if FB/VOUT falls with every code step), idiv_ua at
* 3.0 V, and step_err_pct: after a 50 mV step of VOUT at code 8 (at 201 ns),
* FB's step 23 ns later (before the next clock edge) against its settled
* step, in %: the feed-forward keeps FB a scaled copy of VOUT at the clock rate.
* reltol 1e-4, as the macro decks: at the default 1e-3 the block benches' timing
* figures stood up to 0.3 ns from their values at a tenth of the step
* (design notes, note 32)
.option reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
VDD vdd 0 {vdd}
VO vo_s 0 pwl(0 3.0 200n 3.0 201n 3.05)
RO vo_s vout 100
.param b0=0 b1=0 b2=0 b3=1
VT0 t0 0 {b0*vdd}
VT1 t1 0 {b1*vdd}
VT2 t2 0 {b2*vdd}
VT3 t3 0 {b3*vdd}
XDUT vout fb t0 t1 t2 t3 vdd 0 divider
VCK ck_s 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
RCK ck_s cki 200
XBUF clk cki vdd 0 sg13g2_buf_2
VRF vref_s 0 0.6
RRF vref_s inn 10k
XCF inn 0 cap_cmim w=36.5u l=36.5u
XCMP fb inn clk skip vdd 0 comparator
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
.control
save v(fb) v(vout) i(vo)
set emax = 0
set mono = 1
set rprev = 1
let c = 0
while c < 16
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8)
  alterparam b0 = $&b0
  alterparam b1 = $&b1
  alterparam b2 = $&b2
  alterparam b3 = $&b3
  reset
  op
  let r = v(fb)/v(vout)
  let ideal = 0.2/(1 + (c - 8)*0.0125)
  let e = 100*abs(r/ideal - 1)
  if e > $emax
    set emax = "$&e"
  end
  if r > $rprev
    set mono = 0
  end
  set rprev = "$&r"
  if c = 8
    let idiv8 = -i(vo)
    set idiv = "$&idiv8"
  end
  destroy
  let c = c + 1
end
echo "ratio_err_max_pct = $emax"
echo "monotonic = $mono"
let idiv_ua = $idiv*1e6
print idiv_ua
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
reset
tran 0.2n 700n
* simulation cost of the run (time points, iterations, rejected steps);
* cycles: the run's 700 ns over the 50 ns clock period (the 16
* operating points before it are not in the count)
let cycles = 700e-9/50e-9
.include benches/profile.inc
* FB is sampled just before rising CLK edges (25 ns + k 50 ns), so the
* comparator's kickback is not in the samples
meas tran fb0 find v(fb) at=174n
meas tran fb1 find v(fb) at=224n
meas tran fbf find v(fb) at=674n
let step_err_pct = 100*((fb1 - fb0)/(fbf - fb0) - 1)
print step_err_pct
let step_gain = (fbf - fb0)/0.05
print step_gain
.endc
.end
