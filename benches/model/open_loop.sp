model open loop: clkgen, boost and pump core clocked every cycle, 50 uA into 10 pF
* The transistors' open-loop output beside the compact model's (eq. 1): the
* drive run's blocks with VOUT loaded as the headroom bench loads it (10 pF,
* 50 uA, and the divider's current at that level as iload_div), starting at
* vpre, the model's prediction, so that it settles within the run. Figures
* over cycles 20 to 40 (1 to 2 us).
* Prints vout_ol (V).
.param per=50n
.include benches/model/drivers.inc
CL vout 0 10p
IL vout 0 {50u + iload_div}
.ic v(vout)={vpre}
.tran 0.5n 2u 0 0.5n
.control
save v(vout)
run
* simulation cost of the run (time points, iterations, rejected steps);
* cycles: the run's 2 us over the 50 ns clock period
let cycles = 2e-6/50e-9
.include benches/profile.inc
meas tran vol avg v(vout) from=1e-6 to=2e-6
let vout_ol = vol
print vout_ol
.endc
.end
