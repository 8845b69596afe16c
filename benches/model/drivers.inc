* Clock path, clkgen, boost and the pump core for the compact model's block
* runs (benches/model/drive.sp and open_loop.sp, which add VOUT's load). The
* clock path is the macro's: CLK through 200 Ohm into the kit's latch clock
* gate with GATE high, so CLKG pulses every cycle; BOOSTEN high. Each block
* has its own supply source, and 0 V sources between the drivers and the core
* give the charge that the PHI and BST drivers put into the core. The nodes
* start at the regulation bench's precharge (benches/precharge.inc), with
* S5's well and gate at vpre, the deck's starting VOUT.
* reltol 1e-4 as in the macro decks (design notes, note 17)
.option noopiter reltol=1e-4
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param per=50n
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
VDDP vddp 0 {vdd}
VDDL vddl 0 {vdd}
VCK ck_s 0 pulse(0 {vdd} 25n 1n 1n 24n {per})
RCK ck_s ck 200
CPCK ck 0 50f
XGC clkg ck vddl vddl 0 sg13g2_lgcp_1
CWCG clkg 0 20f
VBE be_s 0 {vdd}
RBE be_s boosten 1k
CWBE boosten 0 10f
XCG vddc 0 clkg boosten phi1 phi2 bl1 bl2 su1 su2 clkgen
XBST vddb 0 boosten clkg bl1 bl2 bst1 bst2 su1 su2 boost
* 0 V sources between the drivers and the core: the charge that the PHI and
* BST drivers deliver into the core a cycle
VMP1 phi1 phi1c 0
VMP2 phi2 phi2c 0
VMB1 bst1 bst1c 0
VMB2 bst2 bst2c 0
XPC vddp 0 phi1c phi2c bst1c bst2c vout pump_core
.ic v(xpc.n1)={vdd+0.06*(3-vdd)} v(xpc.n2)={vdd+0.39*(3-vdd)}
+ v(xpc.n3)={vdd+0.52*(3-vdd)} v(xpc.n4)={vdd+0.88*(3-vdd)}
+ v(xpc.w1)={vdd+0.06*(3-vdd)+0.3} v(xpc.w2)={vdd+0.39*(3-vdd)+0.3}
+ v(xpc.w3)={vdd+0.52*(3-vdd)+0.3} v(xpc.w4)={vdd+0.88*(3-vdd)+0.3}
+ v(xpc.w5)={vpre+0.3}
+ v(xpc.g1)={vdd+0.06*(3-vdd)} v(xpc.g2)={vdd+0.39*(3-vdd)}
+ v(xpc.g3)={vdd+0.52*(3-vdd)} v(xpc.g4)={vdd+0.88*(3-vdd)}
+ v(xpc.g5)={vpre}
+ v(xbst.vb)={vdd} v(xbst.fa)={vdd} v(xbst.fb)={vdd}
