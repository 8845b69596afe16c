* run at tt, 1.2 V, 27 C
.param vdd=1.2
.param iload=2e-05
.include cells.spice
* the deck's own default
.param iload=50u
IL vout 0 {iload}
.tran 0.5n 3.025u 0 0.5n
.control
run
.endc
.param vdd=1.2
.param iload=2e-05
.end
