limit-cycle measure, known answer: resume edges at 0.205, 0.605, 1.005 and 1.405 us
* Test input of tests/test_measures.py. A stand-in hierarchy with the node
* that benches/limit_cycle.inc reads (xdut.skip). SKIP is high for 3 clock
* cycles and low for 5 (rising at 0.055 + k 0.4 us, falling at 0.205 + k 0.4
* us); VOUT ramps from 2.9 V at 0 to 3.0 V at 1.5 us; VDD (1.2 V) delivers a
* constant 0.4 mA. With t_from = 0.1 us the window is 0.205 to 1.405 us
* (T = 1.2 us), so by hand:
*   V_start = 2.913667 V, V_end = 2.993667 V, vout_mean = 2.953667 V,
*   ripple_pp = 0.08 V, idd = 0.4 mA, P_VDD = 0.48 mW,
*   P_out = 2.953667 V x 50 uA = 147.683 uW,
*   dE = 100 pF (2.993667^2 - 2.913667^2) = 47.259 pJ, dE / T = 39.382 uW,
*   efficiency = 100 (147.683 + 39.382) / 480 = 38.972 %
*   (without the stored energy 30.767 %, with its sign swapped 22.563 %).
.subckt fmacro
VS skip 0 SKIP_WAVE
RS skip 0 1k
.ends
xdut fmacro
VO vout 0 pwl(0 2.9 1.5u 3.0)
RO vout 0 1k
VDD vdd 0 1.2
ID vdd 0 0.4m
.tran 1n 1.5u
.control
run
let t_from = 0.1e-6
let cdecap = 200e-12
let iload = 50e-6
.include LIMIT_CYCLE_INC
.endc
.end
