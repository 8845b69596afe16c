* Slope of VOUT over a window (.control lines, after run): the mean of the
* window's second half less that of its first half, over the time between
* the halves' centres, half the window. Needs tm0, tm1 (s) and v(vout);
* prints vout_slope (V/us), near 0 once VOUT has settled.
let tmh = 0.5*(tm0 + tm1)
meas tran vhalf1 avg v(vout) from=$&tm0 to=$&tmh
meas tran vhalf2 avg v(vout) from=$&tmh to=$&tm1
let vout_slope = (vhalf2 - vhalf1)/(0.5*(tm1 - tm0)*1e6)
print vout_slope
