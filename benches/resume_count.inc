* Resume-edge counter of the count runs (netlist lines; benches/count_run.inc
* has the .control lines). A measurement: it loads no node of the macro.
* ERC copies SKIP; RRC and CRC, 1 ns, pass its slope to VRC as a current,
* C dSKIP/dt smoothed; BRC integrates the falling part of that current, from
* t_from on, into CRN (1 F), scaled by C VDD: v(rcount) rises by one for each
* whole fall of SKIP from VDD to 0 V, so it passes n - 0.5 at about the n-th
* fall's VDD/2 crossing (about 1 ns later, the RC). The RC's time constant
* lies above half the largest time step (0.5 ns), so trapezoidal integration
* cannot ring its current through zero: the count is the charge C dV of the
* falls, which the integration keeps. Needs .param t_from (s, the end of the
* settling time), the nodes vdd, tsec (a source VTM tsec 0 pwl(0 0 1 1)) and
* xdut.skip.
VTF rc_tfrom 0 {t_from}
ERC rc_s 0 xdut.skip 0 1
RRC rc_s rc_m 1k
CRC rc_m rc_d 1p
VRC rc_d 0 0
BRC 0 rcount I = u(v(tsec) - v(rc_tfrom)) * uramp(-i(VRC)) / (1p * v(vdd))
CRN rcount 0 1
RRN rcount 0 1T
