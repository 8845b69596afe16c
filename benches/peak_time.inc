* When the hv stress peaked (.control lines, after benches/stress.inc): the
* last time point at which hvall reaches its largest value over the run, and
* the lead of that peak over the run's end. Needs the vector hvall (from
* stress.inc) and t_end (s, the last time point). Prints t_hv_vmax (us) and
* hv_peak_lead (us, t_end less t_hv_vmax): a stress still rising at the end
* of a cut run has a lead near 0.
let hv_top = hvall ge (vecmax(hvall) - 1e-9)
let t_hv_vmax = 1e6*vecmax(time*hv_top)
print t_hv_vmax
let hv_peak_lead = 1e6*t_end - t_hv_vmax
print hv_peak_lead
