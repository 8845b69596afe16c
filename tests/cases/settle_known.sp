settle measure, known answer: VOUT reaches 3.0 V at 4 us, leaves the 2 % band at 7 us
* Test input of tests/test_measures.py. The band is 3.0 V +- 60 mV; the
* excursion to 3.1 V between 6.9 and 7.1 us is the last time outside it, so
* t_settle = 7.1 us - 0.1 us = 7.0 us (to the sampling of the PWL), the
* overshoot is 0.1 V and settled is 1 (the last 3 us of 15 us are in band).
VO vout 0 pwl(0 0 4u 3.0 6.9u 3.0 6.95u 3.1 7.05u 3.1 7.1u 3.0 15u 3.0)
RL vout 0 1k
.tran 10n 15u
.control
run
let t_en = 100e-9
let t_end = 15e-6
.include SETTLE_INC
.endc
.end
