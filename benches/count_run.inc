* Run that ends on a count of resume edges (.control lines in place of run).
* A resume edge is a falling edge of SKIP: the decision after which the next
* clock cycle pumps again, so the time between two of them is a whole limit
* cycle of the skipping loop. Needs t_from (s, the end of the settling time),
* n_edges (the count of resume edges after t_from at which the run stops),
* t_max (s, the .tran's stop time) and a source VTM tsec 0 pwl(0 0 1 1)
* whose voltage is the time. The run stops at the n_edges-th falling edge of
* SKIP through VDD/2 after t_from, so the last time point lies just past it;
* a run that reaches t_max first has seen fewer edges (a loop that does not
* regulate, or limit cycles longer than the run allows). Sets n_seen (the
* edges seen) and t_end (s, the last time point).
stop when v(tsec) > $&t_from
run
let vhalf = 0.5*v(vdd)[0]
let n_seen = 0
let t_end = time[length(time)-1]
while (n_seen lt n_edges) and (t_end lt t_max*(1 - 1e-9))
  delete all
  stop when v(xdut.skip) > $&vhalf
  resume
  let t_end = time[length(time)-1]
  if t_end lt t_max*(1 - 1e-9)
    delete all
    stop when v(xdut.skip) < $&vhalf
    resume
    let t_end = time[length(time)-1]
    if t_end lt t_max*(1 - 1e-9)
      let n_seen = n_seen + 1
    end
  end
end
print n_seen
print t_end
