* Start-up run that ends once regulation has been shown (.control lines in
* place of run). Needs t_arm (s, from which SKIP may end the run), t_after
* (s, run on after the first skipped cycle: a margin for the loop's first
* limit cycles plus the final window of benches/settle.inc) and t_max (s, the
* .tran's stop time), and a source VTM tsec 0 pwl(0 0 1 1) whose voltage is the
* time. The run stops t_after after the first time SKIP rises above VDD/2
* past t_arm; with no skip it runs to t_max, longer than the limit plus the
* final window, so an output that never regulates is seen as such. Sets t_end
* (s, the last time point). settle.inc then judges the final window: a run cut
* short whose output is not settled still gets t_max as its figure.
stop when v(tsec) > $&t_arm
run
let vhalf = 0.5*v(vdd)[0]
let t_now = time[length(time)-1]
if t_now lt t_max*(1 - 1e-9)
  delete all
  stop when v(xdut.skip) > $&vhalf
  resume
end
let t_skip1 = time[length(time)-1]
let t_stop = t_skip1 + t_after
if t_skip1 lt t_max*(1 - 1e-9)
  delete all
  if t_stop lt t_max
    stop when v(tsec) > $&t_stop
  end
  resume
end
let t_end = time[length(time)-1]
print t_end
