* run at tt, 1.08 V, 27 C
.param vdd=1.08
.include cells.spice
* the deck's own default, no corner parameter
.param iload=50u
IL vout 0 {iload}
.tran 0.5n 3.025u 0 0.5n
.param vdd=1.08
.end
