gaterail comparator bench: decision time, correctness, kickback, supply current, offset
* The comparator samples FB (INP) against VREF (INN) on the rising edge of the
* buffered 20 MHz clock. Sample instants are taken 0.2 ns before the buffered
* edge (25.5 ns + k x 50 ns), so input values there are the ones the decision sees,
* including what the previous cycles left behind (kickback).
* reltol 1e-4, as the macro decks: at the default 1e-3 the block benches' timing
* figures stood up to 0.3 ns from their values at a tenth of the step
* (design notes, note 32)
.option reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* comparator supply alone (idd_ua); the clock buffer has its own
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* clock: 20 MHz, 1 ns edges, 200 Ohm source, kit buffer as at the top level
VCK ck0 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
RCK ck0 ckin 200
XBUF clk ckin vddb 0 sg13g2_buf_2

* VREF: 0.6 V through 10 kOhm, 2 pF MIM filter cap as inside the macro
VREF vref 0 0.6
RREF vref inn 10k
XCF inn 0 cap_cmim w=36.5u l=36.5u

* FB stand-in: source through 200 kOhm, 0.3 pF at the tap (tau about 70 ns with
* the comparator's input). Edges 0-5 hold +10 mV (kickback is read at edge 5);
* edges 6-13 are -1 +1 -10 +1 -1 +10 -10 +1 mV: the source steps 12 ns after each
* edge to the level that brings the node to its target at the next edge
* (first-order pre-emphasis); the node itself is read, so the values judged are
* the real ones. From edge 14 a slow ramp (about 1 mV a cycle, -15 to +12 mV)
* gives the offset, to +-0.5 mV.
VINP vsrc 0 PWL(0.00n 0.610000 287.50n 0.610000 287.60n 0.573809 312.50n 0.573809 312.60n 0.599000 337.50n 0.599000 337.60n 0.605580 362.50n 0.605580 362.60n 0.601000 387.50n 0.601000 387.60n 0.564809 412.50n 0.564809 412.60n 0.590000 437.50n 0.590000 437.60n 0.626191 462.50n 0.626191 462.60n 0.601000 487.50n 0.601000 487.60n 0.594420 512.50n 0.594420 512.60n 0.599000 537.50n 0.599000 537.60n 0.635191 562.50n 0.635191 562.60n 0.610000 587.50n 0.610000 587.60n 0.544197 612.50n 0.544197 612.60n 0.590000 637.50n 0.590000 637.60n 0.626191 662.50n 0.626191 662.60n 0.601000 687.50n 0.601000 687.60n 0.585000 1975.50n 0.612000)
RINP vsrc inp 200k
CINP inp 0 0.3p

XDUT inp inn clk skip vdd 0 comparator
* next stage: one kit gate input and an estimated 2 fF of wire
XLD skipb skip vdd 0 sg13g2_inv_1
CLDW skip 0 2f

* SR latch starts from SKIP = 0 (a latch never starts metastable)
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
save v(inp) v(inn) v(clk) v(skip) v(vdd) i(VDD)
tran 0.1n 1.976u
* simulation cost of the run (time points, iterations, rejected steps);
* cycles: the run's 1.976 us over the 50 ns clock period; before
* linearize, which replaces the time vector
let cycles = 1.976e-6/50e-9
.include benches/profile.inc
* uniform 0.1 ns grid: sample k is at index round(t/0.1 ns)
linearize v(inp) v(inn) v(clk) v(skip) v(vdd) i(VDD)
let dt = 1e-10
let vh = v(vdd)[10]/2
let vd = v(inp) - v(inn)
let sk = v(skip)
let ck = v(clk)
let t0 = 25.5e-9
let per = 50e-9
* kickback: residual at the decision instant after five cycles at +10 mV
let i5 = floor((t0 + 5*per)/dt + 0.5)
let kickback = 1000*max(abs(v(inp)[i5] - 0.61), abs(v(inn)[i5] - 0.6))
* decisions at edges 0..13 (SKIP read 20 ns after the edge); decision time,
* buffered clock edge to SKIP at half supply, where the input is 1 mV
let ok = 1
let tdec = 0
let vmin = 1
let k = 0
while k < 14
  let is = floor((t0 + k*per)/dt + 0.5)
  let ir = is + 200
  let dk = vd[is]
  let sr = sk[ir]
  if (dk > 0) & (sr < vh)
    let ok = 0
  end
  if (dk < 0) & (sr > vh)
    let ok = 0
  end
  if (k > 5) & (abs(dk) < 2e-3)
    let vmin = min(vmin, abs(dk))
    let j = is
    while ck[j+1] < vh
      let j = j + 1
    end
    let tce = (j + (vh - ck[j])/(ck[j+1] - ck[j]))*dt
    let s0 = sk[is]
    let j = is
    let found = 0
    while (found = 0) & (j < ir)
      if (sk[j+1] - vh)*(s0 - vh) < 0
        let found = 1
      else
        let j = j + 1
      end
    end
    let tsk = (j + (vh - sk[j])/(sk[j+1] - sk[j]))*dt
    if found = 0
      let ok = 0
      let tsk = tce + 25e-9
    end
    let tdec = max(tdec, tsk - tce)
  end
  let k = k + 1
end
* offset: trip point of the ramp, midway between the last 0 and the first 1
let off = 99e-3
let dprev = 0
let sprev = vh*2
let k = 15
while k < 39
  let is = floor((t0 + k*per)/dt + 0.5)
  let dk = vd[is]
  let sr = sk[is + 200]
  if (sr > vh) & (sprev < vh) & (off > 90e-3)
    let off = (dk + dprev)/2
  end
  let dprev = dk
  let sprev = sr
  let k = k + 1
end
* own supply current over twelve whole cycles of alternating decisions
let ia = floor(75.5e-9/dt + 0.5)
let ib = floor(675.5e-9/dt + 0.5)
let iv = i(VDD)
let t_decide_ns = tdec*1e9
let correct = ok
let kickback_mv = kickback
let idd_ua = -1e6*mean(iv[ia,ib])
let offset_mv = off*1000
let vin_min_mv = vmin*1000
print t_decide_ns correct kickback_mv idd_ua offset_mv vin_min_mv
.endc
.end
