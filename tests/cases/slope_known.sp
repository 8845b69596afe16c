slope measure, known answer: VOUT rises 0.2 V/us over the window, then a ripple
* Test input of tests/test_measures.py. Over the window 1.5 to 2.0 us VOUT is
* 2.9 V + 0.2 V/us (t - 1.5 us) + a 50 ns triangle of 20 mV (mean 10 mV in
* each half): the halves' means are 2.935 and 2.985 V, 0.25 us apart, so
* vout_slope = 0.2 V/us (a factor 2 in the time base gives 0.1 or 0.4).
VR r 0 pwl(0 2.9 1.5u 2.9 2.0u SLOPE_END)
VT t 0 pulse(0 0.02 0 25n 25n 0 50n)
BV vout 0 v = v(r) + v(t)
RL vout 0 1k
.tran 1n 2.0u
.control
run
let tm0 = 1.5e-6
let tm1 = 2.0e-6
.include SLOPE_INC
.endc
.end
