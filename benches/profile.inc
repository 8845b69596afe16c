* Simulation cost of a run (.control lines, after run): ngspice's counts of
* time points, Newton iterations and rejected time steps, and the time points
* a clock cycle. Needs cycles (clock cycles in the run).
rusage traniter tranpoints accept rejected trantime
let points_per_cycle = length(time)/cycles
print points_per_cycle
