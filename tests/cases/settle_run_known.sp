settle run, known answer: SKIP first rises at 4 us, so the run ends at 7 us
* Test input of tests/test_measures.py for benches/settle_run.inc with
* benches/settle.inc. t_arm = 0.5 us, t_after = 3 us, t_max = 15 us: the run
* stops 3 us after SKIP first rises (4 us), at 7.0 us; the final window is
* 5 to 7 us. VOUT reaches 3.0 V at 4 us; its excursion to 3.1 V between 4.4
* and 4.6 us is the last time outside the band (3.06 V crossed at 4.57 us on
* the way down), so t_settle = 4.57 - 0.1 = 4.47 us and settled is 1. VOUT_WAVE and SKIP_WAVE may replace the waveforms.
.subckt fmacro
VS skip 0 SKIP_WAVE
RS skip 0 1k
.ends
xdut fmacro
VO vout 0 VOUT_WAVE
RL vout 0 1k
VDD vdd 0 1.2
RD vdd 0 1k
VTM tsec 0 pwl(0 0 1 1)
.tran 10n 15u 0 10n
.control
let t_arm = 0.5e-6
let t_after = 3e-6
let t_max = 15e-6
.include SETTLE_RUN_INC
let t_en = 100e-9
let t_fin = 2e-6
.include SETTLE_INC
.endc
.end
