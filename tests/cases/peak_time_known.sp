peak time, known answer: a stress that peaks at PEAK_AT in a 4 us run
* Test input of tests/test_measures.py for benches/peak_time.inc. The vector
* hvall is a triangle from 2.0 V at 0 to 3.0 V at PEAK_AT and back to 2.5 V at
* 4 us, so t_hv_vmax = PEAK_AT (in us) and hv_peak_lead = 4 us - PEAK_AT.
* HV_WAVE may replace the waveform.
VH hv 0 HV_WAVE
RH hv 0 1k
.tran 10n 4u 0 10n
.control
run
let hvall = v(hv)
let t_end = time[length(time)-1]
.include PEAK_TIME_INC
.endc
.end
