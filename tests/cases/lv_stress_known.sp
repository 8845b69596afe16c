lv stress measure, known answer: the worst lv node against VSS or VDD
* Test input of tests/test_measures.py. A stand-in hierarchy with the nodes
* that benches/lv_stress.inc reads, all from DC sources within the rails but
* two: PHI1 at LV_PHI1 (below VSS it stresses the devices tied to VDD by
* 1.2 V - LV_PHI1) and TAP0 at LV_TAP0 (above VDD it stresses the devices
* tied to VSS by LV_TAP0).
.subckt fdiv
VT0 tap0 0 LV_TAP0
VT1 tap1 0 0.62
VT2 tap2 0 0.62
VT3 tap3 0 0.61
VT4 tap4 0 0.61
VT5 tap5 0 0.61
VT6 tap6 0 0.60
VT7 tap7 0 0.60
VT8 tap8 0 0.60
VT9 tap9 0 0.59
VT10 tap10 0 0.59
VT11 tap11 0 0.59
VT12 tap12 0 0.58
VT13 tap13 0 0.58
VT14 tap14 0 0.57
VT15 tap15 0 0.57
VM00 m0_0 0 0.6
VM01 m0_1 0 0.6
VM02 m0_2 0 0.6
VM03 m0_3 0 0.6
VM04 m0_4 0 0.6
VM05 m0_5 0 0.6
VM06 m0_6 0 0.6
VM07 m0_7 0 0.6
VM10 m1_0 0 0.6
VM11 m1_1 0 0.6
VM12 m1_2 0 0.6
VM13 m1_3 0 0.6
VM20 m2_0 0 0.6
VM21 m2_1 0 0.6
.ends
.subckt fboost
VK1 cka 0 1.2
VK2 ckb 0 0
VK3 ckx 0 1.2
VK4 bl1b 0 0
VK5 bl2b 0 1.2
VK6 enb 0 0
.ends
.subckt fclkgen
VR1 rd1 0 1.2
VR2 rd2 0 0
.ends
.subckt fmacro
xdv fdiv
xbst fboost
xcg fclkgen
VP1 phi1 0 LV_PHI1
VP2 phi2 0 1.2
VB1 bl1 0 0
VB2 bl2 0 1.2
VFB fb 0 0.6
RFB fb 0 1k
.ends
xdut fmacro
VDD vdd 0 1.2
RD vdd 0 1k
VRF vref 0 0.6
RRF vref 0 1k
.tran 1n 20n
.control
run
let tm0 = 1e-9
let tm1 = 20e-9
.include LV_STRESS_INC
.endc
.end
