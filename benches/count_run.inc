* Run that ends on a count of resume edges (.control lines in place of run;
* the counter's netlist lines are benches/resume_count.inc). A resume edge is
* a falling edge of SKIP: the decision after which the next clock cycle pumps
* again, so the time between two of them is a whole limit cycle of the
* skipping loop. Needs n_edges (the count of resume edges after t_from at
* which the run stops). One `stop when` and no resume: the run ends at the
* n_edges-th fall of SKIP after t_from (v(rcount) past n_edges - 0.5), so
* the last time point lies just past it; a run that reaches the .tran's stop
* time first has seen fewer edges (a loop that does not regulate, or limit
* cycles longer than the run allows). Sets n_seen (the whole edges seen) and
* t_end (s, the last time point).
let rc_stop = n_edges - 0.5
stop when v(rcount) > $&rc_stop
run
let t_end = time[length(time)-1]
let n_seen = floor(v(rcount)[length(time)-1] + 0.5)
print n_seen
print t_end
