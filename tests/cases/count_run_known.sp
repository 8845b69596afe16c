count run, known answer: SKIP falls at 0.9, 1.3, 1.7, 2.1 and 2.5 us after 0.525 us
* Test input of tests/test_measures.py for benches/count_run.inc. SKIP is a
* pulse train, high from 0.5 us for 0.2 us every 0.4 us: its falling edges
* lie at 0.7 us (before t_from = 0.8 us, not counted), then 1.1, 1.5, 1.9,
* 2.3, 2.7 us. With n_edges = 5 the run stops just past 2.7 us, having seen
* five; with SKIP_WAVE = 0 it runs to t_max (4 us) and sees none. SKIP_WAVE
* and N_EDGES may be replaced.
.subckt fmacro
VS skip 0 SKIP_WAVE
RS skip 0 1k
.ends
xdut fmacro
VDD vdd 0 1.2
RD vdd 0 1k
VTM tsec 0 pwl(0 0 1 1)
.tran 5n 4u 0 5n
.control
let t_from = 0.8e-6
let n_edges = N_EDGES
let t_max = 4e-6
.include COUNT_RUN_INC
.endc
.end
