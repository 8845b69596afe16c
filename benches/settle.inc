* Start-up settling measure (.control lines, included by the startup deck
* after run). Needs t_en (EN rising, s), t_end (end of the run, s) and the
* vector v(vout). Prints vfinal (mean of the last 2 us), overshoot above it
* (V), t_settle (us from EN rising to the last time VOUT is outside 2 % of
* vfinal) and settled (1 only if VOUT stays in that band over the last 3 us).
let t_fin0 = t_end - 2e-6
meas tran vfinal avg v(vout) from=$&t_fin0 to=$&t_end
meas tran vpeak max v(vout) from=$&t_en to=$&t_end
let overshoot = vpeak - vfinal
print overshoot
* last time outside the band (needs no uniform time step)
let outside = abs(v(vout) - vfinal) gt 0.02*vfinal
let tlast = vecmax(time*outside)
let t_settle = (tlast - t_en)*1e6
print t_settle
let settled = tlast lt (t_end - 3e-6)
print settled
