# Yosys script: maps gaterail_ctrl onto the kit's sg13g2 standard cells.
# Run from the project root as `yosys -c synth/gaterail_ctrl.tcl` (the Makefile
# does); needs PDK_ROOT. Writes the mapped Verilog that
# synth/gaterail_ctrl_spice.tcl writes as the SPICE subcircuit.
#
#   env OUT_V    mapped netlist (default build/ctrl/gaterail_ctrl_syn.v)
#   env SYN_LIB  Liberty to map with (default: typical, 1.2 V, 25 C)

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set (the kit is \$PDK_ROOT/ihp-sg13g2)"
}
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lib $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(SYN_LIB)]} { set lib $::env(SYN_LIB) }
set out_v build/ctrl/gaterail_ctrl_syn.v
if {[info exists ::env(OUT_V)]} { set out_v $::env(OUT_V) }

# The kit's cells as black boxes: the RTL instantiates sg13g2_lgcp_1.
yosys read_liberty -lib $lib
yosys read_slang rtl/gaterail_ctrl.sv
yosys hierarchy -check -top gaterail_ctrl

yosys synth -flatten -top gaterail_ctrl
# Flip-flops and logic onto Liberty cells. Both passes honour the Liberty's
# dont_use (fill, decap, antenna, sighold, the scan and clock-gate cells), so
# only sg13g2_lgcp_1, which the RTL asks for by name, is a dont_use cell here.
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean -purge

# Constants through tie cells, never as a node tied to VDD/VSS; a port driven
# straight by another net gets a buffer, so the SPICE writer never needs a
# 0 V source to join two names of one net.
yosys setundef -zero
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert

yosys stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out_v
