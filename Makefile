# gaterail build.
#   make          synthesise the controller and write its SPICE subcircuit;
#                 draw the pump core (build/gds/pump_core.gds)
#   make sim      the regulation bench at tt, through signoff, with its figures
#   make test     the Python tests, the own rule measures on the drawn core,
#                 then signoff run on each configuration
#   make pytest   the Python tests alone
#   make clean    remove build/
# Needs PDK_ROOT (the kit is $(PDK_ROOT)/ihp-sg13g2), yosys and python3.

PYTHON  ?= python3
YOSYS   ?= yosys
CELLDIR  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELLSPICE = $(CELLDIR)/spice/sg13g2_stdcell.spice

CTRL_DIR   = build/ctrl
CTRL_V     = $(CTRL_DIR)/gaterail_ctrl_syn.v
CTRL_SP    = $(CTRL_DIR)/gaterail_ctrl.sp
# The subcircuit's port order (supplies VDD VSS follow).
CTRL_PORTS = clk en skip trim0 trim1 trim2 trim3 clkg t0 t1 t2 t3 boosten ready

.PHONY: all ctrl sim test pytest signoff clean check-pdk rules crossings flow
.DELETE_ON_ERROR:

all: ctrl build/gds/pump_core.gds

ctrl: $(CTRL_SP)

check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(CELLSPICE)" || { echo "no cell netlist at $(CELLSPICE)" >&2; exit 1; }

$(CTRL_V): rtl/gaterail_ctrl.sv synth/gaterail_ctrl.tcl | check-pdk
	@mkdir -p $(CTRL_DIR)
	OUT_V=$@ $(YOSYS) -q -l $(CTRL_DIR)/yosys.log -c synth/gaterail_ctrl.tcl

# The SPICE subcircuit by Yosys's write_spice, the cells in the pin order of the
# kit's cell netlist; the script fails if the ports are not CTRL_PORTS.
$(CTRL_SP): $(CTRL_V) synth/gaterail_ctrl_spice.tcl | check-pdk
	CTRL_PORTS="$(CTRL_PORTS)" IN_V=$< OUT_SP=$@ CELL_SPICE=$(CELLSPICE) \
	    $(YOSYS) -q -l $(CTRL_DIR)/yosys_spice.log -c synth/gaterail_ctrl_spice.tcl

# The drawn pump core: the kit's PCells placed by a KLayout script, which reads
# the switch sizes from the netlist (build/ is not committed).
KLAYOUT ?= klayout
build/gds/pump_core.gds: layout/pump_core.py circuits/pump_core.sp | check-pdk
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz \
	    -r layout/pump_core.py -rd out=$@ -rd sp=circuits/pump_core.sp

# The project's own measures of two of the kit's rules (LU.b, wide-metal spacing)
# on the drawn core; exits non-zero on a violation.
rules: build/gds/pump_core.gds
	$(PYTHON) tools/rules.py $<

SIGNOFF ?= signoff
CONFIGS  = $(wildcard signoff/*.toml)
# signoff/NAME.limits.toml files are included by the configurations, not run.
RUN_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

# The controller through the stock OpenROAD flow (build/flow), timed at the slow and
# fast Liberty corners; prints setup_slack, hold_slack and route_violations.
flow: check-pdk
	bash flow/run_ctrl.sh

sim: ctrl
	$(SIGNOFF) sim signoff/gaterail.toml regulation --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# The project's tests, then the whole sign-off of each configuration. Its
# last line is the verdict; only SIGNOFF PASS is signed off.
test: ctrl pytest rules signoff

signoff: ctrl build/gds/pump_core.gds
	@set -e; for c in $(RUN_CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

clean:
	rm -rf build

# The crossings of the specification's ranges (slow and cold with fast
# passives; fast and hot at low supply; fast and hot with slow passives):
# each block's shortest bench once at each, outside CI; figures and misses
# are recorded in doc/crossings.md.
CROSSING_BENCHES = clkgen boost pump comparator divider
crossings: ctrl
	$(PYTHON) tools/crossings.py -o doc/crossings.md $(CROSSING_BENCHES)
