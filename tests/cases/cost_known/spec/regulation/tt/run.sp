regulation: whole macro in regulation (shortened stand-in)
.tran 0.5n 3.025u 0 0.5n
.control
run
let cycles = 60
rusage traniter tranpoints accept rejected trantime
let points_per_cycle = length(time)/cycles
print points_per_cycle
.endc
.end
