count run, known answer: SKIP falls at 1.1, 1.5, 1.9, 2.3 and 2.7 us after 0.8 us
* Test input of tests/test_measures.py for benches/count_run.inc and its
* counter, benches/resume_count.inc. SKIP is a
* pulse train, high from 0.5 us for 0.2 us every 0.4 us: its falling edges
* lie at 0.7 us (before t_from = 0.8 us, not counted), then 1.1, 1.5, 1.9,
* 2.3, 2.7 us. With n_edges = 5 the run stops just past 2.7 us, having seen
* five; with SKIP at 0 V it runs to the .tran's end (4 us) and sees none. SKIP's
* wave, the edge count and the .tran line are placeholders that the test
* replaces.
.subckt fmacro
VS skip 0 SKIP_WAVE
RS skip 0 1k
.ends
xdut fmacro
VDD vdd 0 1.2
RD vdd 0 1k
VTM tsec 0 pwl(0 0 1 1)
.param t_from=0.8u
.include RESUME_COUNT_INC
TRAN_LINE
.control
let n_edges = N_EDGES
.include COUNT_RUN_INC
.endc
.end
