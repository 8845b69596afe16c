stress measure, known answer: the worst of the five switches' voltages
* Test input of tests/test_measures.py. A stand-in hierarchy with the nodes
* that benches/stress.inc reads (xdut.xpc.n1..n4, the switch gates
* xdut.xpc.g1..g5 and wells xdut.xpc.w1..w5),
* all from DC sources. The parameters WORST_* place one large voltage, so the
* measure must pick it wherever it sits.
.param gate1=WORST_G1 nw5=WORST_NW5
.subckt fsw g nw gv=0 nwv=0
VG g 0 {gv}
VN nw 0 {nwv}
RG g 0 1k
RN nw 0 1k
.ends
.subckt fcore
VN1 n1 0 1.3
VN2 n2 0 1.9
VN3 n3 0 2.1
VN4 n4 0 2.8
R1 n1 0 1k
R2 n2 0 1k
R3 n3 0 1k
R4 n4 0 1k
xs1 g1 w1 fsw gv={gate1} nwv=1.6
xs2 g2 w2 fsw gv=1.9 nwv=2.2
xs3 g3 w3 fsw gv=2.1 nwv=2.4
xs4 g4 w4 fsw gv=2.8 nwv=3.1
xs5 g5 w5 fsw gv=3.0 nwv={nw5}
.ends
.subckt fmacro
xpc fcore
.ends
xdut fmacro
VDD vdd 0 1.2
VO vout 0 3.0
RD vdd 0 1k
RO vout 0 1k
.tran 1n 20n
.control
run
let tm0 = 1e-9
let tm1 = 20e-9
.include STRESS_INC
.endc
.end
