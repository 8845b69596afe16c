* Start-up settling measure (.control lines, included by the startup deck
* after run). Needs t_en (EN rising, s), t_end (end of the run, s), t_max
* (the longest the run may last, s: the .tran's stop time), t_fin (length of
* the final window, s) and the vectors v(vout), v(xdut.skip), v(vdd). The final window is the last t_fin of the run; the output counts as
* regulated only when the comparator skipped at least one cycle in it
* (SKIP above VDD/2 at least once), so vfinal, the mean VOUT over that window,
* is the regulated output and not wherever VOUT stopped rising.
* Prints overshoot above vfinal (V), settled (1 only if the loop regulates in
* the final window and VOUT stays within 2 % of vfinal over all of it) and
* t_settle (us from EN rising to the last time VOUT is outside that band).
* When not settled, t_settle is t_max from time 0 (us), more than any time
* that can be measured in the longest run, also when the run was ended early
* (benches/settle_run.inc): a failing figure, never a pass.
let t_fin0 = t_end - t_fin
meas tran vfinal avg v(vout) from=$&t_fin0 to=$&t_end
meas tran vpeak max v(vout) from=$&t_en to=$&t_end
let overshoot = vpeak - vfinal
print overshoot
meas tran skip_fin max v(xdut.skip) from=$&t_fin0 to=$&t_end
let regulated = skip_fin gt 0.5*v(vdd)[0]
* last time outside the band (needs no uniform time step)
let outside = abs(v(vout) - vfinal) gt 0.02*vfinal
let tlast = vecmax(time*outside)
let settled = regulated and (tlast lt t_fin0)
* one expression, no branch: a missing SKIP or VOUT leaves settled undefined,
* and then t_settle too (an error, no figure)
let t_settle = settled*(max(tlast, t_en) - t_en)*1e6 + (1 - settled)*t_max*1e6
print t_settle
print settled
