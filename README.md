# gaterail: a trimmed 3.0 V gate rail in IHP SG13G2

gaterail is a hard macro for IHP SG13G2 that makes a trimmed 3.0 V rail from the 1.2 V core
supply (1.08 to 1.32 V, 0 to 100 C) for the gates of a compute tile's thick-oxide power
switches: 50 uA into the tile's 200 pF decap. A four-phase, four-stage positive charge pump with
gate-boosted, body-controlled hv PMOS transfer switches is regulated by a clocked StrongARM
comparator that skips pump cycles at the 20 MHz clock; a 4-bit trim selects one of 16 divider
taps. Every block is hand-written SPICE on the kit's devices; the controller is SystemVerilog,
synthesised to the kit's standard cells and simulated as their transistors.

The switches' gates are boosted from a rail VB of about 2 VDD made by the boost block (a
cross-coupled hv voltage doubler on the gated clock, precharged to VDD before the first edge,
with level shifters, hv BST drivers and far-end senses that clkgen waits for before a PHI
falls). The pump core is drawn by a short KLayout script from the kit's PCells and signs off
alone (DRC clean, LVS match, extracted open-loop output 3.75 V at ss_cold), and every
whole-macro bench simulates the core extracted from it. A compact model (model/, after Hsu
and Lin) is fitted at each corner from block runs and held against the whole macro; the
controller has a self-checking Icarus bench, a reset test and a run through the kit's stock
OpenROAD flow; doc/datasheet.md is the datasheet. A power-on reset (circuits/por.sp) holds
the controller in reset with EN until VDD is valid (design review DR22), READY is a power
good, and three clamps in the pump core bound the stress of an output short (DR23).
Last clean-clone CI: c4c2486, exit 0 after 70.7 minutes on eight cores: gaterail SIGNOFF PASS
(the lock compared, 51 of 51 spec items, the three planted faults caught) and pump_core SIGNOFF
PASS (section CI); since 23ad7c6 documents, comments, signoff/pending's text, one test file and
a check's place in tools/ctrl_xspice.py changed (section CI), and its values.csv gives every
line of the datasheet's trim and corner tables of CI 23ad7c6 unchanged. CI 23ad7c6 (the output
short's rows met at every corner with the controller's event view in XSPICE's own digital
models, note 50) took 122.5 minutes on the slower machine of design notes, notes 48 to 51; the
run on record before it, of cbe5166, did not finish within CI's 7200 s. Listed in
signoff/pending as not met: the simulation cost's budget of design review DR16 to DR18 (12,000
s of transient analysis and 30 minutes on eight cores: 29,645 s and 67 minutes of queue in CI
c4c2486), the stretch ripple of 60 mV, and the trim bench's count runs on the event view, 1.72
mV from the transistor view at the one trim point held against it (note 50; the levers'
tolerance is 1 mV), and the 1.45 V of lv device stress at the inner nodes of clkgen's NAND4
stacks, which no bench reads (section Results); listed as not built: divider_step at codes 0
and 15 (the row reads code 8), and design review DR19 and DR20.

## Block diagram

```
 CLK --buf--+----------------------------------+ (comparator clock, ungated)
            |                                  v
            |  +---------------+  SKIP  +------------+  INP=FB   +---------------+
 EN ------->|  | gaterail_ctrl |<-------| comparator |<----------|    divider    |<-- VOUT
 TRIM[3:0] ->+>| (kit cells)   |        | StrongARM  |<-- VREF   | rppd, 16 taps |
 PORN(por) ->+>| reset EN&PORN |        |            |           |               |
            |  +--+-------+----+        +------------+  (0.6 V)  +-------^-------+
            |     |CLKG   | T[3:0] held trim code ---------------------------+
            |     |BOOSTEN+--> READY
            |     v
            |  +-----------+  PHI1 PHI2 (lv)                  +-------------------+
            |  |  clkgen   |--------------------------------->|     pump_core     |-- VOUT
            |  | NOR pairs,|  BL1 BL2  +------------------+    | C1..C4, S1..S5    |
            |  | RC delays,|---------->|      boost       |--->| (pump_switch      |
            |  | lv taper  |<--SU1 SU2-| doubler VB, LS,  |BST1| cells; drawn)     |
            |  +-----------+           | hv drivers, sense|BST2+-------------------+
            |       ^ CLKG ----------->+------------------+
```

| block | file | what it is |
|---|---|---|
| gaterail | circuits/gaterail.sp | top: clock input buffer, VREF filter cap, the blocks below |
| pump_core | circuits/pump_core.sp | four 8 pF cap_cmim stages and five switch cells; drawn by layout/pump_core.py |
| pump_switch | circuits/pump_switch.sp | hv PMOS switch in its own well: gate-boost PMOS, boost cap, body-control pair; sizes per instance (S5 with its own boost ratio) |
| clkgen | circuits/clkgen.sp | four non-overlapping phases from the gated clock, tapered PHI drivers, lv boost phases BL1 BL2; waits for the BST senses |
| boost | circuits/boost.sp | boost rail VB (cross-coupled hv doubler on CLKG, 2 x 5.8 pF flying, 7 pF reservoir), VB precharge while BOOSTEN is low, level shifters, hv BST drivers, far-end BST senses SU1 SU2 |
| divider | circuits/divider.sp | rppd string with 16 trim taps, transmission-gate tree, feed-forward caps (generated by tools/gen_divider.py) |
| comparator | circuits/comparator.sp | preamp, StrongARM latch and SR latch; SKIP = 1 when FB > VREF |
| por | circuits/por.sp | power-on reset: PORN low until VDD is valid (a PNP's VBE plus a PTAT step, hysteresis, an RC release delay), into the controller's reset with EN |
| gaterail_ctrl | rtl/gaterail_ctrl.sv | reset by EN low or PORN low, EN synchroniser, clock gate, trim latches, boost enable, READY as power good (falls after 15 cycles without a skip); synthesised by Yosys (synth/), its SPICE subcircuit by Yosys's write_spice in the kit cells' pin order |

| model and checks | file | what it is |
|---|---|---|
| compact model | model/gaterail_model.py, model/fit.py | Hsu and Lin's equations 1, 8, 11, 12 with design review DR2's terms, the boost caps' charge from the BST swing, the doubler, pulse skipping as an effective rate, a skip-loop ripple; fitted from the extracted core's capacitances and block runs |
| model bench | tools/model_bench.py, benches/model/ | fits the model at the corner (drive runs at 3.0 and 4.0 V, a parked run), runs the open-loop deck and the whole macro in regulation, prints model.efficiency_error and the model's figures beside the transistors' |
| model curves | tools/model_curves.py | efficiency and supply current against load and supply, ripple against decap, from the model bench's fits (doc/img) |
| logic bench | tools/logic_bench.py, benches/logic/ | the controller's self-checking bench around a behavioural pump and comparator, and its reset test, in Icarus on the RTL and the synthesised netlist |
| flow | flow/run_ctrl.sh, flow/ctrl/ | the controller through OpenROAD-flow-scripts (platform ihp-sg13g2), timed at the slow and fast Liberty corners with a 5 % derate |
| short bench | benches/short.sp | the macro in regulation, VOUT shorted to VSS through 10 Ohm for four cycles and released: hv and lv stress, recovery, READY (design review DR23) |
| power-up bench | benches/powerup.sp, tools/powerup_ic.py | VDD ramped from 0 V in 10 us with EN tied high and the controller's storage cells started at their worst (design review DR22; `make powerup`, outside CI) |
| datasheet plots | tools/datasheet_plots.py | start-up and regulation waveforms, the trim and corner tables, from run folders |

## Results

Each figure names its run. "extracted" means the whole macro with the pump core extracted
from its drawn layout (devices, junction areas, coupling caps; the other blocks are
schematics), as every bench of the macro configuration runs. "CI 2fc6409" is the clean-clone
CI run of commit 2fc6409 (`bash .ci/run`, empty HOME, eight cores; trapezoidal integration,
every deck at reltol 1e-4; gaterail and pump_core SIGNOFF PASS), whose figures were read from
its report (build/signoff/gaterail/spec/values.csv) and run folders; "CI 0075c59" the run
before clkgen's shorter gap and guard and the headroom bench's settled start, "CI 520156e"
the run before the simulation cost's levers (gear), for comparison.

The figures below name their run: the rows that name CI 2fc6409 are of the tree before the
power-on reset, READY's count, the output-short clamps, VREF's 1 kOhm and gear integration
(sign-off PASS then); the first two rows are of CI 5c42d9c, the tree with them, and the
third of CI 23ad7c6.

| row | limit | figure (corner), run | netlist |
|---|---|---|---|
| regulation at CI 5c42d9c (gear, the power-on reset, READY's count, the short clamps, VREF's 1 kOhm): vout_mean / ripple_pp / efficiency / hv / lv (listed nodes) | as below | 2.9987 / 64.1 mV / 37.73 % / 2.334 / 1.305 V (tt), 2.9967 / 63.4 mV / 41.94 % / 2.105 / 1.211 V (ss_cold), 3.0049 / 64.8 mV / 33.04 % / 2.552 / 1.395 V (ff_hot); idd 0.332 mA (tt): regulation bench's run logs of CI 5c42d9c | extracted |
| por_release, por_hysteresis, por_delay, por_current (project rows, every corner) | <= 1.08 V, >= 25 mV, 0.5 to 5 us, <= 1 uA | 0.867 / 0.910 / 0.753 V, 44.7 / 43.1 / 57.2 mV, 1.72 / 2.47 / 1.05 us, 650 / 560 / 749 nA (tt / ss_cold / ff_hot), and por_logic, por_ramps, por_rearm, por_operating_point 1 at each: por bench's run logs of CI 5c42d9c | schematic block |
| short_hv_stress / short_lv_stress (listed nodes) / short_recovery_time (project rows, every corner) | 3.3 V / 1.45 V / 12 us | 3.088 V / 1.330 V / 5.23 us (tt), 2.893 V / 1.215 V / 6.78 us (ss_cold), 3.222 V / 1.406 V / 4.68 us (ff_hot), all met, the controller's XSPICE event view (design notes, note 50): CI 23ad7c6 (before XME, CI 5c42d9c: 3.612 V at tt and 3.496 V at ss_cold, unmet) | extracted |
| function_tt / function, mean output, code 8 | 2.85 to 3.15 V / 2.76 to 3.33 V | 2.9989 V (tt), 2.9973 V (ss_cold), 3.0042 V (ff_hot): CI 2fc6409 | extracted |
| ripple | 120 mV (stretch 60) | 64.3 mV (tt), 63.7 mV (ss_cold), 64.0 mV (ff_hot): CI 2fc6409; stretch unmet at all three (CI 0075c59, before clkgen's shorter gap and guard: 63.5, 66.7, 72.2 mV) | extracted |
| efficiency | 22 % (stretch 30 % at tt) | 38.0 % (tt), 42.3 % (ss_cold), 33.3 % (ff_hot), over whole limit cycles with the decap's stored energy: CI 2fc6409 | extracted |
| supply_current, tt | 0.8 mA | 0.330 mA: CI 2fc6409 | extracted |
| regulation_hv_stress / regulation_lv_stress (listed nodes) | 3.3 V / 1.45 V | 2.34 / 1.30 V (tt), 2.11 / 1.21 V (ss_cold), 2.55 / 1.40 V (ff_hot): CI 2fc6409 | extracted |
| vout_trimmed, twelve points | 2.94 to 3.06 V | 2.9929 V (ff_hot, 1.08 V, 0 C) to 3.0142 V (ss_cold, 1.32 V, 0 C), all twelve points; the trimmed run at tt, 1.32 V, 100 C stopped on its time step and ran as the 60-cycle deck (design notes, note 37): CI 2fc6409 | extracted |
| trim_mismatch, 8 samples at tt | -2 to 2 % | -0.513 to +0.472 %, all eight samples, none of them a fallback: CI 2fc6409 | extracted |
| open_loop, ss_cold, 16 samples | mean - 3 sigma >= 0.1 V | 0.932 V mean, sigma 1.6 mV: 0.927 V, from each run's settled cycle (design notes, notes 38 and 40; CI 0075c59 read 0.859 V from a 40-cycle run 40 to 52 mV short of settled): CI 2fc6409 | extracted |
| switch_vgs_s1..s5, ss_cold (plan's 1.5 V) | >= 1.5 V | 1.722, 1.570, 1.575, 1.572, 1.724 V (nominal sample, the rows' figures; least of the 16 samples 1.714, 1.556, 1.566, 1.559, 1.722 V): CI 2fc6409 | extracted |
| s1_conduction_vgs | >= 0.9 V | 1.93 V (tt), 1.72 V (ss_cold): CI 2fc6409 | extracted |
| startup, ss_cold | <= 25 us | 6.81 us (settled, skipping in the final window; run ended at 9.18 us): CI 2fc6409; 5.51 us at tt in the datasheet runs (tree f6f3be4); 5.26 us (ff_hot) in CI 520156e, the last run that simulated the whole start-up there | extracted |
| startup_hv_stress (ss_cold) / startup_cut_hv_stress (tt, ff_hot; with S5's \|Vgs\|, DR14) | <= 3.3 V | 2.44 V (ss_cold, whole start-up); 2.99 V (tt), 3.25 V (ff_hot) in the first 2.5 us, peaking 2.17 us before the cut run's end (row startup_cut_peak_lead, 1 us): CI 2fc6409 | extracted |
| startup_cut_boost_rail / startup_cut_vout (DR15, tt and ff_hot) | >= 1.9 V / >= 1.0 V | 2.24 / 1.44 V (tt), 2.43 / 1.47 V (ff_hot) at the end of the cut run: CI 2fc6409 | extracted |
| core_open_loop (pump_core alone) | >= 3.1 V | 4.162 V (tt), 3.745 V (ss_cold), 4.497 V (ff_hot): `signoff run signoff/pump_core.toml` in CI 2fc6409, SIGNOFF PASS (DRC, LVS, extraction; the layout fault caught) | extracted (layout) |
| boost_rail, VB's minimum | >= 1.9 V (project row) | 2.175 V (tt), 1.961 V (ss_cold), 2.361 V (ff_hot): CI 2fc6409 | extracted |
| clkgen_window | >= 12 ns (project row) | 17.75 ns (tt), 12.58 ns (ss_cold), 19.60 ns (ff_hot): CI 2fc6409 (CI 0075c59 read 11.87 ns at ss_cold; design notes, note 36) | schematic (clkgen and boost; the core's caps estimated) |
| clkgen_spacing (BST at 75 % of VB before PHI falls, gap, guard) | >= 1.5 ns | 2.11 ns (tt), 3.32 ns (ss_cold), 1.65 ns (ff_hot): CI 2fc6409; with the pump's light load, gap and guard 1.54 and 1.58 ns at ff_hot (note 36) | schematic (clkgen and boost; the core's caps estimated) |
| divider_ratio / divider_step | 0.1 % / -3 to 3 % | 0.0018 / +0.41 % (tt), 0.0051 / -0.60 % (ss_cold), 0.0057 / +0.31 % (ff_hot): CI 2fc6409 | schematic divider |
| comparator_decision | <= 10 ns | 2.52 ns (tt), 3.27 ns (ss_cold), 3.49 ns (ff_hot): CI 2fc6409 | schematic comparator |
| model_agreement, efficiency of the compact model against the macro | <= 3 pp | 0.103 pp (tt: 38.11 against 38.01 %), 0.032 pp (ss_cold: 42.30 / 42.27 %), 0.013 pp (ff_hot: 33.36 / 33.35 %): CI 2fc6409 | model; extracted |
| logic_bench / logic_reset (Icarus, RTL and synthesised netlist) | 0 / 0 | 0 failures, 0 unknown outputs: CI 2fc6409 | logic |
| logic_setup_slack / logic_hold_slack / logic_route (stock OpenROAD flow, slow and fast Liberty, 5 % derate) | >= 0 ns / >= 0 ns / 0 | 38.86 ns (slow), 0.129 ns (fast), 0 violations: CI 2fc6409 | routed controller |

The lv figures (listed nodes) are the benches' lv stress measure (benches/lv_stress.inc): the
largest of VDD and of each listed node's voltage to VSS and to VDD (clkgen's PHI1, PHI2, BL1,
BL2, RD1 and RD2; the boost block's CKA, CKB, CKX, BL1B, BL2B and ENB; the divider's taps, its
tree's inner nodes and FB; VREF), at the corners named, taking every other lv node as lying
between the rails. They leave out the inner nodes of clkgen's NAND4 stacks, where the off NMOS
above the node exceeds 1.45 V from drain to source in regulation at 1.32 V (every process at
0 C, tt and ss at 100 C) and at typical when EN goes low (the datasheet, section Electrical
characteristics, note 2; design notes, note 52; signoff/pending, lv_stress_clkgen_nand4).

The sign-off's report labels these figures "schematic" since the macro as a whole has no
layout; its run folders' netlists hold pump_core as extracted by Magic, and it notes the
other blocks as "simulated from the SPICE netlist, with no layout extracted".

Crossings (`make crossings`, doc/crossings.md, the macro configuration with the extracted
core, run on the tree committed as dedd167, with the gap and guard of design note 36 and
every block deck at reltol 1e-4): every block's rows hold at slow transistors with fast
passives (1.08 V, 0 C), fast at 1.08 V and 100 C, and fast at 1.32 V and 100 C with slow
passives; the least margins are boost_rail 1.942 V (x_ss_cold_bcs and x_ff_hot_low, against
1.9 V; design notes, note 15) and clkgen_spacing 1.846 ns at x_ff_hot_wcs (1.5 ns); the
conduction window is 13.87 ns or more (12 ns).

The drawn core (doc/pump_core_layout.png): 196.0 um x 233.8 um = 45,832 um2; DRC: no
violation (the kit's deck; density and antenna rules not run), LVS: 41 devices and 7 ports
match (`signoff run signoff/pump_core.toml` in CI 2fc6409); `make rules` (own
LU.b and wide-metal spacing measures): no violation.

## Sign-off

`signoff` is a tool that this project needs: it is the project's sign-off, and CI runs
`signoff run` on each configuration in signoff/ (gaterail.toml, kind models, the whole macro;
pump_core.toml, kind analog, the drawn core). Its last line is the verdict, and only SIGNOFF
PASS is signed off. Rows and parts not yet met or built are listed in signoff/pending with
their reasons; a failing check listed there makes the verdict SIGNOFF OPEN at best. The
items listed now fail no check of the sign-off: the stretch ripple (printed as a missed
stretch row), the simulation cost, the trim bench's count runs on the event view, the lv
device stress at clkgen's NAND4 inner nodes (no row of the specification) and the parts not
built yet (divider_step at codes 0 and 15, review findings DR19 and DR20). CI c4c2486 and
CI 23ad7c6: gaterail and pump_core SIGNOFF PASS; CI 5c42d9c, with short_hv_stress unmet at tt and
ss_cold before XME: gaterail SIGNOFF OPEN.

## Commands

    make            # synthesise the controller (build/ctrl) with its event-driven view, draw the pump core (build/gds)
    make sim        # the regulation bench at tt, through signoff, with its figures
    make test       # the Python tests, the own rule measures, then signoff run on each configuration
    make rules      # the own LU.b and wide-metal spacing measures on the drawn core
    make crossings  # each block's shortest bench at the three crossings (outside CI)
    make curves-check  # the model's curves against the macro at tt (outside CI; doc/curves_check.md)
    make datasheet-runs  # the datasheet's own runs at tt, with waveforms (outside CI)
    make powerup    # the macro powered up with EN tied high, ss_cold and ff_hot (outside CI; doc/powerup.md)
    make plots RUN=build/signoff/gaterail NAME="CI <commit>"  # redraw doc/img/*.png from a run
    make flow       # the controller through the stock OpenROAD flow, with its slacks

Every target builds what it needs first (the controller's subcircuit and the drawn core, whose
layout each macro bench simulates extracted), so each works on a fresh clone; they need
PDK_ROOT, yosys, iverilog, klayout, ngspice and signoff, and `make flow` FLOW_HOME. The
controller's event-driven view (build/ctrl/gaterail_ctrl_ev.sp, written by
tools/ctrl_xspice.py in XSPICE's own digital models; design notes, note 50) is what headroom,
the start-ups, the short and the trim bench's count runs take (benches/macro_sources_ev.inc);
regulation, the model bench and the trim bench's fallback, which read the supply current,
keep the transistors (benches/macro_sources.inc).

`make curves-check` runs, with `signoff sim` and signoff/curves/gaterail.toml (the
configuration with three more typical corners, never given to `signoff run`), the model bench
at tt for the fit, then the regulation bench at 20 uA, at 80 uA and at 1.08 V (50 uA), three
at a time (CURVES_JOBS), some 10 minutes a run; run folders in build/curves.

`make datasheet-runs` runs the startup and regulation benches at tt with their waveforms
written (signoff/datasheet/gaterail.toml, the corner tt_waves; sign-off runs write none, since
the waveforms cost disk, not time) into build/datasheet, some 30 minutes; its folders are
build/datasheet/spec/startup/tt_waves and build/datasheet/spec/regulation/tt_waves, for
`make plots STARTUP=... REGULATION=...`.

`make powerup` writes the controller's worst start states from its synthesised netlist
(tools/powerup_ic.py) and runs benches/powerup.sp at ss_cold and ff_hot with `signoff sim`
and signoff/powerup/gaterail.toml (the configuration with that bench added, never given to
`signoff run`), two at a time, some 30 to 60 minutes a corner; run folders in
build/powerup/run (each with its waveforms in powerup_waves.txt); the figures are recorded
by hand in doc/powerup.md.

`make plots` redraws the datasheet's plots (startup, regulation and the model's curves) from
the run folders of a sign-off run, RUN/spec/startup/tt, RUN/spec/regulation/tt and
RUN/spec/model/CORNER for tt, ss_cold and ff_hot, as CI leaves them in build/signoff/gaterail;
STARTUP, REGULATION, MODEL (the folder of the corners' folders) and MODEL_CORNERS name them one
by one, e.g. for `signoff sim` runs. NAME goes into every title. It installs matplotlib (PyPI,
pinned) into a virtual environment under build/ on first use, and stops with a message naming
matplotlib when it cannot.

CI runs `.ci/run`, which installs what the project uses and calls `make test`.

## Simulation speed

The whole macro is about 650 PSP devices (controller 370 transistors, clkgen 102, divider 68,
boost 47, comparator 32, power-on reset 17 and a PNP, clock buffer 8) and the extracted pump
core's finger devices; the controller was 208 transistors before the power-on reset input
and READY's count, and a time point of the regulation bench at tt then cost about 40 % more
(design notes, note 43). The
macro benches cap the time step at 0.5 ns (half a clock edge), save only measured nodes and
print points_per_cycle and ngspice's rusage, as every deck now does (benches/profile.inc).
Every deck runs at reltol = 1e-4 (the macro decks need it, design notes, note 17; the block
decks read their timing up to 0.3 ns off without it, note 32), with gear integration (note
45). A macro run's time is mostly the PSP model's evaluation: some 70 % of a profile of the
regulation deck at tt (note 51: 8.1 ms a Newton iteration alone on this machine, more than
twice that beside seven other runs), so it goes with the count of MOS devices, which the
controller's event view halves.

The levers of the architecture (section Simulation cost), each held against its reference
(tolerances: vout_mean 1 mV, ripple_pp 2 %, efficiency 0.3 points, t_settle 2 %, switch
|Vgs| 10 mV, stress 20 mV for all levers together); the runs are in the design notes named:

| lever | where | held against | result | taken |
|---|---|---|---|---|
| trapezoidal integration (note 32) | every bench of both configurations | runs at a tenth of the step with gear: regulation at tt, ss_cold and ff_hot, headroom at ss_cold, the five block benches at the three corners | within 0.2 mV, 0.11 %, 0.021 points, 1.1 mV of \|Vgs\|, 3.3 mV of stress, 0.04 ns of clkgen's timing; 21 % fewer Newton iterations a cycle than gear (regulation, tt) | taken, then given up for gear in every deck (note 45): runs with the power-on reset stopped on their time step under it |
| trim runs that stop on the fifth resume edge after settling (note 34) | trim | the 60-cycle regulation run, its waveform, at tt, ss_cold and ff_hot | -0.21, 0, +0.98 mV of vout_mean; 40.6, 52.6 and 38.6 cycles for 60 | yes |
| a trimmed run at the untrimmed run's own code and point is that run (note 34) | trim, the mismatch samples at code 8 | the same deck behind the same header | the same figure; one run fewer | yes |
| the whole start-up at ss_cold only, a run cut at 2.5 us at tt and ff_hot (note 33) | startup, startup_cut | the whole run, which the cut run is up to its end | hv_vmax, lv_vmax and S5's figures to the digit; the stress peaks at 0.33 us and falls after it | yes |
| the controller's event-driven view, XSPICE's own digital models (notes 31, 47, 49, 50) | headroom, startup, startup_cut, short and the trim bench's count runs (a failed count run falls back to the transistor view's 60-cycle deck); not regulation or the model bench, which read idd and efficiency | the transistor view, gear, the same tree: headroom at ss_cold and startup_cut at tt side by side; the trim bench's untrimmed count run at tt; the controller alone at tt and ss (tests/test_ctrl_ev.py) | headroom -0.006 mV of vout_margin, \|Vgs\| within 0.32 mV, stress within 0.04 mV, 1.92 times faster side by side; startup_cut within 0.72 mV of lv stress and 0.05 mV elsewhere, 1.97 times faster side by side; the trim count run +1.72 mV of vout_mean over the same window (over the 1 mV tolerance; cause not found; the count runs took the event view before as well; signoff/pending, lever_trim_event_view); the short at tt runs through where the transistor view stops (note 48); not held at a tenth of the step | yes (note 50) |
| the datasheet's waveforms only in its own runs | regulation, startup | - | disk only: sign-off runs write no waveform file (signoff/datasheet/gaterail.toml, `make datasheet-runs`) | yes |
| a count run that stops once, on an in-deck counter of SKIP's falls, with no resume (note 37) | trim | the stop-and-resume count run, at tt (four points, six samples) | samples 1, 4 and 6 no longer fall back to the 60-cycle deck; the trimmed run at tt, 1.32 V, 100 C still does (its time step collapses at node vref at 0.325 us, before any stop) | yes |
| a headroom start that lands on the settled cycle, 22 cycles in place of 40 (notes 38, 40) | headroom | runs of the same deck to 6.025 us (tree before note 36) and to 60 cycles (after it), at tt and ss_cold; two samples at ss_cold against 6.025 us (before note 36) | vout_margin within 0.1 mV, \|Vgs\| within 4.1 mV, stress within 1 mV; the 40-cycle run had read the output 40 to 52 mV low | yes |
| the model bench's open-loop run from its settled cycle, 30 cycles in place of 40 (note 38) | model | runs of the same deck to 6 us at the three corners (tree before note 36); to 3 us on the tree of CI 2fc6409 (note 40) | vout_ol within 0.6 mV before note 36; 0.8, 1.3 and 1.8 mV low after it (its start not re-fitted; vout_ol is printed beside the model, no row reads it) | yes |
| the start-up run ends 2 us after the first skip, with a 1 us final window, in place of 3 and 2 us (note 39) | startup | the same run judged at 3 us, at ss_cold | t_settle 0.0002 us apart, the regulated mean 0.6 mV | yes |
| trapezoidal integration with xmu = 0.49 (note 37) | - | trapezoidal integration, regulation at tt and ff_hot, the block benches at ss_cold | within 0.03 points and 0.02 ns; 0.4 % fewer iterations; the trim point's collapse moved from 0.325 to 1.879 us, not cured | no |

Cost table, clean-clone CI run of c4c2486 (eight cores, up to eight simulations at a time;
generated by `python3 tools/cost_table.py --by-corner build/signoff/gaterail` in that run's
clone: one row a bench and corner, the samples and points of a corner together; start and end
in seconds of the sign-off's queue from its first run; the faults' runs, made in copies of the
project, are not in it; the same run a row: doc/cost_table.md):

| bench | corner | runs | decks | cycles | points a cycle | iterations a cycle | tran s | first start s | last end s |
|---|---|--:|--:|--:|--:|--:|--:|--:|--:|
| trim | tt | 12 | 17 | 700.9 | 485 | 2434 | 4733.9 | 0 | 1819 |
| trim | ss_cold | 4 | 8 | 374.8 | 468 | 2353 | 2468.0 | 0 | 1205 |
| regulation | ss_cold | 1 | 1 | 60.0 | 527 | 2744 | 962.3 | 0 | 968 |
| regulation | ff_hot | 1 | 1 | 60.0 | 458 | 2292 | 759.7 | 0 | 764 |
| regulation | tt | 1 | 1 | 60.0 | 487 | 2460 | 861.7 | 0 | 867 |
| trim | ff_hot | 4 | 8 | 313.7 | 509 | 2561 | 2318.8 | 611 | 1415 |
| headroom | ss_cold | 17 | 17 | 374.0 | 656 | 3520 | 3888.6 | 1405 | 3092 |
| startup | ss_cold | 1 | 1 | 184.6 | 692 | 3716 | 2107.2 | 1876 | 3986 |
| model | tt | 1 | 5 | 166.0 | 572 | 2991 | 1549.8 | 1946 | 3509 |
| model | ss_cold | 1 | 5 | 166.0 | 579 | 3104 | 1639.6 | 1950 | 3604 |
| model | ff_hot | 1 | 5 | 166.0 | 554 | 2856 | 1411.4 | 1974 | 3397 |
| logic | tt | 1 | 0 | no ngspice deck | | | | 2008 | 2008 |
| flow | tt | 1 | 0 | no ngspice deck | | | | 2008 | 2073 |
| startup_cut | tt | 1 | 1 | 50.0 | 721 | 3799 | 519.5 | 2037 | 2558 |
| startup_cut | ff_hot | 1 | 1 | 50.0 | 703 | 3625 | 508.8 | 2064 | 2574 |
| short | tt | 1 | 1 | 121.6 | 736 | 3883 | 1561.3 | 2073 | 3640 |
| short | ss_cold | 1 | 1 | 153.6 | 737 | 3984 | 1935.5 | 2079 | 4019 |
| short | ff_hot | 1 | 1 | 111.6 | 706 | 3642 | 1342.4 | 2558 | 3904 |
| headroom | tt | 1 | 1 | 22.0 | 666 | 3472 | 255.6 | 2574 | 2832 |
| clkgen | tt | 1 | 1 | 28.1 | 653 | 3514 | 148.7 | 3092 | 3242 |
| clkgen | ss_cold | 1 | 1 | 28.1 | 624 | 3478 | 130.0 | 3242 | 3373 |
| clkgen | ff_hot | 1 | 1 | 28.1 | 660 | 3536 | 154.8 | 3373 | 3529 |
| comparator | tt | 1 | 1 | 39.5 | 559 | 1507 | 21.0 | 3397 | 3419 |
| comparator | ss_cold | 1 | 1 | 39.5 | 550 | 1437 | 18.6 | 3419 | 3438 |
| comparator | ff_hot | 1 | 1 | 39.5 | 564 | 1584 | 15.0 | 3438 | 3453 |
| divider | tt | 1 | 1 | 14.0 | 320 | 974 | 13.0 | 3453 | 3474 |
| divider | ss_cold | 1 | 1 | 14.0 | 311 | 947 | 12.5 | 3474 | 3494 |
| divider | ff_hot | 1 | 1 | 14.0 | 322 | 1027 | 9.0 | 3494 | 3511 |
| boost | tt | 1 | 1 | 23.2 | 464 | 2065 | 34.5 | 3509 | 3544 |
| boost | ss_cold | 1 | 1 | 23.2 | 433 | 1901 | 27.5 | 3511 | 3539 |
| boost | ff_hot | 1 | 1 | 23.2 | 471 | 2064 | 35.7 | 3529 | 3566 |
| por | tt | 1 | 1 | 11.2 | 566 | 1606 | 64.2 | 3539 | 3694 |
| por | ss_cold | 1 | 1 | 11.2 | 567 | 1644 | 72.9 | 3544 | 3707 |
| por | ff_hot | 1 | 1 | 11.2 | 554 | 1571 | 63.7 | 3566 | 3716 |

- Transient analysis summed: 29645 s over 90 of 90 ngspice runs; over the budget of 12,000 s.
- Longest run in the queue: startup ss_cold, 2110 s (from 1876 s to 3986 s), 2107 s of transient analysis.
- Most transient analysis in one run: startup ss_cold, 2107 s (from 1876 s to 3986 s in the queue).
- Wall time, first start to last end: 4019 s (67.0 min); over the 30 minutes on eight cores (the folder does not say how many cores the run had).
- Runs with no ngspice deck (in the queue, not in the sums): logic tt, flow tt.

Against the budget of the architecture (design review DR17, DR18): not met (listed in
signoff/pending as sim_speed_dr16, with these figures):
- transient analysis summed: 29,645 s over 90 runs against 12,000 s in CI c4c2486 (CI
  23ad7c6, the same decks on the slower machine of design notes, notes 48 to 51: 52,343 s;
  CI 7d4c160 there: 61,710 s over the 88 runs that ended, beside other simulations; CI
  5c42d9c on an earlier machine: 32,985 s; CI 2fc6409 there, before the power-on reset, the
  larger controller, gear and the short bench: 14,671 s). Trim 9,521 s (32 %: 33 decks in 20
  runs, no fallback, no retry), the short 4,839 s (three runs of 112 to 154 cycles), the
  model bench 4,601 s (its 60-cycle macro runs with the controller as transistors), headroom
  4,144 s (18 runs), regulation 2,584 s (controller as transistors, 5.5 to 5.8 ms a Newton
  iteration against 2.7 to 3.4 ms in the event view's benches), the start-up at ss_cold
  2,107 s, the cut start-ups 1,028 s, the block benches 822 s.
- wall time: the sign-off's queue ran 4,019 s (67 minutes); CI, from clone to exit, 4,241 s
  (70.7 minutes, `time bash .ci/run`), within CI's 120 minutes. The start-up at ss_cold
  started at 1,876 s, behind the trim runs and the headroom samples at ss_cold, and ended at
  3,986 s; the short at ss_cold ended last, at 4,019 s.
- the average Newton iteration took 3.0 ms over the run's 9.98 million (CI 23ad7c6: 5.2 ms
  over the same count; CI 2fc6409: 2.2 ms over 6.73 million); a macro run alone on the
  slower machine took 8.1 ms an iteration with the controller as transistors (design notes,
  note 51).
- DR16's 2 s a clock cycle: regulation at tt 14 s a cycle (862 s for 60 cycles), the
  start-up at ss_cold 11 s.
What would close it: not found within the levers tried (the pending row lists them). Not
done: fewer of the trim bench's duplicate runs (the four points of a corner each simulate the
same untrimmed deck at the trim point: 9 of its decks, some 5,000 s in CI 23ad7c6); and the start-up
at ss_cold earlier in the sign-off's queue, which the order of the locked rows sets.

## Documents

- doc/datasheet.md: the datasheet (pins, conditions, characteristics over corners, trim,
  start-up and ripple, the model's curves, layout, what is not met).
- doc/img/*.png: the datasheet's plots (generated by tools/datasheet_plots.py and
  tools/model_curves.py from the runs that they name).
- doc/design-notes.md: each design failure met, with cause and fix.
- doc/design_review.rst: the review table, DR1 to DR4, the second review's case 1, DR12 to
  DR18, DR21, DR22 and DR23.
- doc/crossings.md: the crossings' figures (generated by tools/crossings.py).
- doc/powerup.md: the power-up runs with EN tied high (`make powerup`).
- doc/cost_table.md: the cost of every ngspice run of CI c4c2486 (generated by
  tools/cost_table.py).
- doc/curves_check.md: the model's curves against the whole macro at tt (generated by
  tools/curves_check.py, `make curves-check`).
- doc/pump_core_layout.png: the drawn core (generated by layout/plot.py).

## CI

Clean-clone runs (`git clone` of main beside shared/, empty HOME, CI=true, `bash .ci/run`,
eight cores):
- d8a5bf0 (schematic core): SIGNOFF FAIL after 5585 s (93 minutes): two trim runs gave no
  figure (design notes, note 23). 3267499 (those rows pending): green after 5772 s.
- 9c5b1ee (extracted core): stopped after 29 minutes, when the trimmed run at tt, 1.32 V,
  0 C stopped on its time step at reltol = 1e-4 (note 23).
- ff739db (extracted core, a trim run that stops retried with trapezoidal integration):
  green, exit 0, after 5427 s (90 minutes): gaterail SIGNOFF OPEN (29 of 35 spec items
  passed; the six that failed, the model and logic rows, were on the pending list).
- f122c7a: .ci/run stopped at once on a quote inside its FLOW_HOME check's message (bash
  read it as a quote); 685fdff mends it.
- 685fdff (the compact model, the controller's checks, the datasheet): stopped by hand after
  some 7 minutes to take in a review's corrections.
- 520156e (those corrections; the headroom bench precharged, design notes, note 30): green,
  exit 0, after 4488 s (75 minutes): gaterail SIGNOFF PASS (35 of 35 spec items, the three
  planted faults caught: the doubler's refill pair diode-connected and its flying caps at
  half area by boost_rail, the trim latches' lost inversion by logic_bench), pump_core
  SIGNOFF PASS (DRC, LVS, extraction, core_open_loop, the planted layout fault caught). The
  stretch ripple row is printed as missed (72.2 mV at ff_hot). Later commits change
  documents, this README, signoff/pending (own rows' text) and the datasheet's plots, and
  219bc98 folds the model bench's time-step retry into the trim bench's and gives the model
  curves' plots one finishing helper (the project's tests and `make rules` run, the curves
  redrawn identical pixel for pixel); CI was not run again.
- 1140dd0 (the simulation cost's levers: trapezoidal integration, the block decks at
  reltol 1e-4, trim runs that stop on a count, the cut start-up): SIGNOFF FAIL after 3563 s
  (59 minutes): four trim runs that stop on a count lost their count after a resume and gave
  no figure (design notes, note 35); clkgen_window at ss_cold failed, listed (note 32);
  every other row of gaterail met. make stopped there: pump_core was not run. About
  22,300 s of transient analysis (the ngspice logs' own counts summed by hand).
- 0075c59 (a trim count run that fails runs as the 60-cycle deck; the datasheet's waveforms
  only in its own runs): green, exit 0, after 3367 s (56
  minutes): gaterail SIGNOFF OPEN (38 of 39 spec items, the one that failed, clkgen_window at
  ss_cold, on the pending list; the three planted faults caught), pump_core SIGNOFF PASS (DRC,
  LVS, extraction, core_open_loop, the planted layout fault caught). Four trim count runs fell
  back to the 60-cycle deck, as note 35 says. The stretch ripple row is printed as missed
  (72.2 mV at ff_hot). Later commits change documents, this README and signoff/pending's own
  rows, let tools/cost_table.py read a deck that failed and ran again (its seconds count, its
  cycles do not; without it the tool refused this run's folder) and tools/datasheet_plots.py
  name such a run in the trim table, and one list of saved nodes serves the regulation, startup
  and startup_cut decks (those three benches, run again with it at tt, tt and ss_cold, read
  CI 0075c59's figures and iterations to the digit); their tests run, CI was not run again.
- 2fc6409 (clkgen's gap and guard shortened, note 36; trim count runs that stop once, note
  37; the headroom bench and the model bench's open-loop run from their settled cycle, notes
  38 and 40; the start-up run 2 us past its first skip, note 39): green, exit 0, after 2524 s
  (42 minutes): gaterail SIGNOFF PASS (every spec item, clkgen_window 12.58 ns at ss_cold;
  the three planted faults caught; the stretch ripple row printed as missed, 64.3 mV at tt),
  pump_core SIGNOFF PASS (DRC, LVS, extraction, core_open_loop, the planted layout fault
  caught). One trim run fell back to the 60-cycle deck (tt, 1.32 V, 100 C, its time step at
  node vref, note 37). Later commits change documents, this README, signoff/pending's own
  rows and the datasheet's plots; CI was not run again.
- 122db9a (the power-on reset in the macro, READY as power good, the output-short clamps and
  bench, VREF's filter through 1 kOhm; trapezoidal integration): ended by hand after 34
  minutes, once the regulation bench had stopped on its time step at ss_cold (node ck) and
  ff_hot (node vref) and a trim point had failed with its fallbacks (design notes, note 45).
- 5c42d9c (gear for every deck): exit 0 after 5036 s (84 minutes): gaterail SIGNOFF OPEN
  (every spec item met but short_hv_stress, 3.612 V at tt and 3.496 V at ss_cold, on the
  pending list), pump_core SIGNOFF PASS (DRC, LVS, extraction, the layout fault caught);
  32,985 s of transient analysis over 94 ngspice runs, 83 minutes of queue, the start-up at
  ss_cold last (2473 to 4966 s; tools/cost_table.py on its folder). With no error: regulation at the three corners, trim (two trimmed runs fell back
  to the full deck, at node vref), headroom, model, por, logic (0 failures, 0 unknown
  outputs), flow (setup 38.85 ns, hold 0.105 ns, 0 violations) and the short at tt
  (3.612 V, unmet and pending) and ff_hot (3.051 V, met); then the short at ss_cold
  (3.496 V, unmet) and the start-up at ss_cold (t_settle 7.16 us, hv 2.23 V). Commits after it change documents, comments and signoff/pending's text only.
- 42bbf3a (on record, after the previous round): SIGNOFF FAIL for gaterail after 5429 s on a
  spec item that its kept output does not name. The same tree in a clean clone here, on a
  machine at about a third of the earlier speed and shared with other simulations, was ended
  by hand after 35 minutes once its regulation runs had reached signoff's 30-minute
  time-out (design notes, note 48).
- 7d4c160 (XME; the event view in headroom, startup, startup_cut, short and trim; patience =
  3), on the slower machine of note 48: exit 2 after 9470 s (158 minutes, over CI's 120);
  gaterail SIGNOFF FAIL, 44 of 51 spec items passed; pump_core not run (make stops at the
  first configuration that fails). The seven that failed: vout_trimmed at ss_cold, 1.08 V,
  0 C and model_agreement at all three corners, ended by the trim bench's own 1500 s clock
  (removed since, note 48); open_loop (three of 16 headroom samples) and the short's four
  rows at ss_cold, voided by "time reversal" in the event view's co-simulation (those benches
  back on the transistor view since, note 49). Met there (macro, core extracted), among the rest: regulation
  2.9985 / 3.0001 / 3.0048 V, ripple 63.7 / 68.1 / 64.7 mV, efficiency 37.71 / 41.95 /
  33.03 % (tt / ss_cold / ff_hot); the start-up at ss_cold 6.815 us, hv 2.204 V; the short at
  tt 3.087 V, recovery 5.23 us, and at ff_hot 3.222 V, 4.68 us; startup_cut hv 2.594 / 3.072
  V (tt / ff_hot); por, logic, flow and the three planted faults. 61,710 s of transient
  analysis over the 88 ngspice runs that ended (summed from their logs).
- cbe5166 (on record, after the previous round: the trim bench's clock removed, four decks
  back on the controller as transistors): did not finish within CI's 7200 s.
- 23ad7c6 (the controller's event view in XSPICE's own digital models in headroom, startup,
  startup_cut, short and the trim bench's count runs, note 50), on the slower machine of notes
  48 to 51, alone on it: exit 0 after 7,353 s (122.5 minutes, over CI's 120 on this
  machine); gaterail SIGNOFF PASS, 51 of 51 spec items, the three planted faults caught;
  pump_core SIGNOFF PASS (DRC, LVS, extraction, core_open_loop, the layout fault caught);
  python tests 371 passed; `make rules` PASS. Figures (macro, core extracted): regulation
  2.9985 / 3.0001 / 3.0048 V, ripple 63.7 / 68.1 / 64.7 mV, efficiency 37.71 / 41.95 /
  33.03 % (tt / ss_cold / ff_hot); trimmed output 2.9924 to 3.0128 V over the twelve points,
  error after trim -0.56 to +0.50 % over the eight samples; open loop mean - 3 sigma 0.921 V;
  start-up at ss_cold 6.815 us, hv 2.204 V; the short hv 3.088 / 2.893 / 3.222 V, lv 1.330
  / 1.215 / 1.406 V, recovery 5.23 / 6.78 / 4.68 us; model_agreement 0.09 pp at worst; no
  trim run fell back or was retried; 52,343 s of transient analysis over 90 runs, 116
  minutes of queue (its cost table: this README and doc/cost_table.md at commit 852d98f).
  Commits after it change documents, comments and signoff/pending's text, merge the three
  refusal tests of tests/test_ctrl_ev.py into one parametrised test, and check the output
  buffer's pins once in tools/ctrl_xspice.py (the written view byte for byte the same).
- c4c2486 (the lv stress's node list stated in the documents and the measure's comment;
  design notes, note 52): `time bash .ci/run` in a clone beside shared/, alone on an
  eight-core machine: exit 0 after 4,241 s (70.7 minutes); python tests 371 passed; `make
  rules` PASS; gaterail SIGNOFF PASS (lock 2 of 2, 51 of 51 spec items, the three planted
  faults caught); pump_core SIGNOFF PASS (lock, extraction, LVS, DRC, core_open_loop, the
  layout fault caught). Its values.csv gives every line of the datasheet's trim and corner
  tables of CI 23ad7c6 unchanged (tools/datasheet_plots.py on its folder); no trim run fell
  back or was retried; 29,645 s of transient analysis over 90 runs, 67 minutes of queue
  (cost table above). An earlier clone of 8be3739 in /tmp, with no shared/ beside it (lock
  not compared), gave the same values.csv to the byte, exit 0 after 5,145 s.
The sign-off queues its runs in the order of the rows, the locked ones first (seen in the run
folders' times of CI 1140dd0 and 2fc6409): the regulation runs, the trim runs, the headroom
samples, then the start-up at ss_cold. On two cores a whole run takes about 2 hours,
estimated from the iteration counts of CI 2fc6409 (not run on two cores; see Simulation
speed).
