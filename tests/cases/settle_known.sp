settle measure, known answer: VOUT reaches 3.0 V at 4 us, leaves the 2 % band at 7 us
* Test input of tests/test_measures.py. The band is 3.0 V +- 60 mV; the
* excursion to 3.1 V between 6.9 and 7.1 us is the last time outside it, so
* t_settle = 7.1 us - 0.1 us = 7.0 us (to the sampling of the PWL), the
* overshoot is 0.1 V and settled is 1: the final window (the last 2 us of
* 15 us) is in band and SKIP (xdut.skip, a stand-in hierarchy) pulses high
* there. VOUT_WAVE and SKIP_WAVE may replace the waveforms.
.subckt fmacro
VS skip 0 SKIP_WAVE
RS skip 0 1k
.ends
xdut fmacro
VO vout 0 VOUT_WAVE
RL vout 0 1k
VDD vdd 0 1.2
RD vdd 0 1k
.tran 10n 15u
.control
run
let t_en = 100e-9
let t_end = 15e-6
let t_max = 15e-6
let t_fin = 2e-6
.include SETTLE_INC
.endc
.end
