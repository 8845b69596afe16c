# gaterail datasheet

gaterail is a hard macro for IHP SG13G2 that makes a trimmed 3.0 V rail from the 1.2 V core
supply for the gates of a compute tile's thick-oxide power switches: 50 uA into the tile's
200 pF decap. A four-phase, four-stage charge pump with gate-boosted, body-controlled hv PMOS
switches is regulated by pulse skipping at the 20 MHz clock; a 4-bit code trims the output in
1.25 % steps.

The macro as a whole is not drawn: only its pump core is (section Area and layout).

## Runs behind the figures

Every figure names its run and its netlist.

| run | what was run |
|---|---|
| CI 0075c59 | clean-clone CI run of commit 0075c59 (`bash .ci/run`: `signoff run signoff/gaterail.toml`, SIGNOFF OPEN with clkgen_window at ss_cold on the pending list, and `signoff/pump_core.toml`, SIGNOFF PASS), figures from its values.csv and its run folders' logs. The circuits are those of CI 520156e; the benches integrate with the trapezoidal method, every deck at reltol 1e-4, the trim runs stop on a count of limit cycles, and the whole start-up is run at ss_cold only (tt and ff_hot: its first 2.5 us); design notes, notes 32 to 35. |
| CI 520156e | clean-clone CI run of commit 520156e (`bash .ci/run`: `signoff run signoff/gaterail.toml` and `signoff/pump_core.toml`, both SIGNOFF PASS), figures from its values.csv and its run folders' logs. The circuits are those of CI ff739db (the run before it; every figure of this table but the headroom bench's agrees with that run's to the digits printed here); the headroom bench now starts precharged. |
| sim tt | `signoff sim signoff/gaterail.toml startup --corner tt` and `... regulation --corner tt` on the tree of 7e2a02c with one `wrdata` line added to each of the two decks (the waveforms of the plots below). Their run.sp and cells.spice are those of CI ff739db but for that line. |

| netlist | meaning |
|---|---|
| macro, core extracted | the whole macro as transistors: the pump core extracted from its drawn layout (devices, junction areas, coupling caps); clock buffer, controller (kit cells), clkgen, boost, divider and comparator as schematics with estimated wire loads. Every macro bench (regulation, startup, headroom, trim) runs this. signoff's own report labels these figures "schematic", since the macro has no layout. |
| boost + core extracted | the boost block's schematic driving the extracted pump core (boost bench) |
| schematic | the named blocks' schematics alone, their loads as estimates (clkgen bench: clkgen and boost, the pump's caps as cap_cmim estimates; divider bench: divider and comparator; comparator bench) |
| core extracted | the pump core alone, extracted from its layout (signoff/pump_core.toml) |

Corners (the specification's, section The product): tt (tt, 1.2 V, 27 C), ss_cold (ss,
1.08 V, 0 C, worst-case passives), ff_hot (ff, 1.32 V, 100 C, best-case passives). In the
tables, min and max are the least and greatest figure over the corners named; typ is tt.

## Pins

From circuits/gaterail.sp (`.subckt gaterail VDD VSS CLK VREF EN TRIM0 TRIM1 TRIM2 TRIM3 VOUT
READY`) and rtl/gaterail_ctrl.sv. Logic levels are 0 / VDD. "Benches drive" is how every
macro bench drives the pin (benches/macro_sources.inc); no other source was simulated.

| pin | dir | level | function | benches drive |
|---|---|---|---|---|
| VDD | supply | 1.2 V (1.08 to 1.32 V) | core supply of every block | ideal source |
| VSS | ground | 0 V | | |
| CLK | in | 0 / VDD, 20 MHz | pump and comparator clock. The comparator decides at every rising edge (ungated); the pump runs on the gated copy. Input: a kit sg13g2_buf_2. Must run while EN is high. | 200 Ohm, 1 ns edges, 50 fF |
| VREF | in | 0.6 V, analog | comparator reference. VOUT = 5 x VREF x (1 + (code - 8) x 1.25 %): a VREF error is the same relative VOUT error before trim. 2.0 pF cap_cmim on the pin inside the macro. | 10 kOhm, 50 fF |
| EN | in | 0 / VDD, active high | asynchronous; synchronised to CLK by two flip-flops before the pump's clock gate opens. EN low: pump stopped, boost rail held at VDD, READY cleared, trim latches transparent. | 1 kOhm, 50 fF; rises at 100 ns |
| TRIM0..TRIM3 | in | 0 / VDD, TRIM0 the LSB | trim code, static. Captured while EN is low, held while EN is high (kit latches). Code 8 (TRIM3 high, the rest low) is the untrimmed mid code. | 1 kOhm, 50 fF, code 8 |
| VOUT | out | 3.0 V (hv) | the rail. Needs the tile's 200 pF decap on it. Simulated with 200 pF and 50 uA only (10 pF in the open-loop headroom bench); other loads and decaps: the model's curves (section Compact model). | 200 pF and a 50 uA ideal sink |
| READY | out | 0 / VDD | set at the first rising CLK edge after the synchronised EN at which the comparator skips (VOUT has first reached its target); held until EN falls. It marks the first skipped cycle, not a settled output (see Start-up). | open |

## Operating conditions

From the specification (section The product). The macro was simulated at the three corners
and, for the trimmed output, at 1.08 and 1.32 V with 0 and 100 C at each process; the
crossings (doc/crossings.md) add other process, supply and passive combinations for each
block's shortest bench.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 100 | C |
| load current on VOUT | | 50 | | uA |
| decap on VOUT (the tile's) | | 200 | | pF |
| CLK frequency | | 20 | | MHz |
| VREF | | 0.6 | | V |
| trim set at | | 1.2 V, 27 C | | |

## Electrical characteristics

VDD, temperature and process at each corner; 50 uA into 200 pF; code 8 unless said.

| parameter | min | typ | max | unit | limit | run | netlist |
|---|---|---|---|---|---|---|---|
| output, mean in regulation, code 8 | 2.9998 (ss_cold) | 3.0000 | 3.0038 (ff_hot) | V | 2.85 to 3.15 at tt, 2.76 to 3.33 at every corner | CI 0075c59 | macro, core extracted |
| output after trim, 12 supply/temperature points | 2.9923 (ff_hot, 1.08 V, 0 C) | | 3.0156 (ss_cold, 1.32 V, 0 C) | V | 2.94 to 3.06 | CI 0075c59 | macro, core extracted |
| error after trim, 8 mismatch samples at tt | -0.498 | | +0.540 | % | -2 to 2 | CI 0075c59 | macro, core extracted |
| ripple, peak to peak | 63.5 (tt) | 63.5 | 72.2 (ff_hot) | mV | 120 (stretch 60: not met) | CI 0075c59 (ss_cold 66.7) | macro, core extracted |
| efficiency, output power (with the decap's stored-energy change) over all power from VDD, whole limit cycles | 33.3 (ff_hot) | 38.0 | 42.2 (ss_cold) | % | 22 (stretch 30 at tt: met) | CI 0075c59 | macro, core extracted |
| supply current in regulation | 0.327 (ss_cold) | 0.330 | 0.339 (ff_hot) | mA | 0.8 at tt | CI 0075c59 (row at tt; ss_cold and ff_hot from the regulation run logs) | macro, core extracted |
| start-up, EN to within 2 % of final | 5.26 (ff_hot) | 5.51 | 6.96 (ss_cold) | us | 25 at ss_cold | CI 0075c59 at ss_cold (the row); tt and ff_hot from CI 520156e (gear), the last run of the whole start-up there | macro, core extracted |
| start-up overshoot above the final mean | 30.6 (tt) | 30.6 | 34.0 (ff_hot) | mV | none | CI 520156e, startup run logs (CI 0075c59 at ss_cold: 33.4) | macro, core extracted |
| open-loop output minus 3.0 V, 50 uA into 10 pF (headroom bench, precharged) | 0.859 (ss_cold, mean - 3 sigma of 16 samples; mean 0.866, sigma 2.2 mV) | 1.348 (tt, nominal; CI 520156e) | | V | mean - 3 sigma >= 0.1 at ss_cold | CI 0075c59 (note 1) | macro, core extracted |
| open-loop output, pump core alone, 50 uA | 3.745 (ss_cold) | 4.162 | 4.497 (ff_hot) | V | 3.1 | CI 0075c59, signoff/pump_core.toml | core extracted |
| worst hv device voltage, start-up from 0 V | 2.42 (ss_cold) | 2.98 | 3.25 (ff_hot) | V | 3.3 | CI 0075c59 (tt and ff_hot: the first 2.5 us, where it peaks) | macro, core extracted |
| worst hv device voltage, regulation | 2.10 (ss_cold) | 2.34 | 2.55 (ff_hot) | V | 3.3 | CI 0075c59 | macro, core extracted |
| worst lv device voltage, regulation | 1.21 (ss_cold) | 1.30 | 1.40 (ff_hot) | V | 1.45 | CI 0075c59 | macro, core extracted |
| boost rail VB, least under the pump's BST load | 1.961 (ss_cold) | 2.175 | 2.361 (ff_hot) | V | 1.9 | CI 0075c59 | boost + core extracted |
| switch \|Vgs\| in conduction, S1 to S5, ss_cold, least over 16 mismatch samples | 1.580 (S2) | | 1.748 (S1) | V | 1.5 | CI 0075c59 (nominal sample, the rows' figures: 1.594 (S2) to 1.758 (S1)) | macro, core extracted |
| clkgen conduction window | 11.87 (ss_cold: not met) | 17.19 | 19.14 (ff_hot) | ns | 12 (the plan's) | CI 0075c59 (CI 520156e read 12.15 at ss_cold at a loose tolerance, design notes, note 32) | schematic |
| clkgen BST-to-PHI spacing, least | 1.65 (ff_hot) | 2.37 | 3.67 (ss_cold) | ns | 1.5 | CI 0075c59 | schematic |
| comparator decision time, 1 mV | 2.52 (tt) | 2.52 | 3.49 (ff_hot) | ns | 10 | CI 0075c59 | schematic |
| comparator kickback at FB and VREF | 0.0007 (tt) | 0.0007 | 0.015 (ff_hot) | mV | 1 | CI 0075c59 | schematic |
| divider tap ratio error over the 16 codes, DC | 0.0018 (tt) | 0.0018 | 0.0057 (ff_hot) | % | 0.1 | CI 0075c59 | schematic |
| divider step error, half a period after a VOUT step | -0.60 (ss_cold) | +0.41 | +0.41 (tt) | % | -3 to 3 | CI 0075c59 | schematic |

Note 1: the headroom bench starts from nodes precharged near the open-loop output (design
notes, note 30). VOUT still moves slowly in its window (vout_slope 0.095 V/us at ss_cold,
0.075 V/us at tt, CI 520156e), so the figure is a slight lower bound. From 0 V, as in CI
ff739db, the bench read 0.522 V at ss_cold before the output had settled.

The corner summary of every row of CI 0075c59, as tools/datasheet_plots.py writes it from
values.csv, is in the appendix.

## Start-up

Run sim tt (startup bench at tt, macro, core extracted; every node from 0 V, EN rising at
100 ns, 50 uA into 200 pF, code 8; the run ends 3 us after the first skipped cycle). Start-up
time, EN to the last time VOUT is outside 2 % of its final mean: 5.51 us (t_settle 5.5112 us,
the same as CI ff739db and CI 520156e at tt; tools/datasheet_plots.py finds the same from the waveform).
Final mean 3.0010 V over the last 2 us, overshoot 30.6 mV. VOUT first dips to -62 mV at
0.16 us after EN, where the bench's ideal 50 uA sink discharges the decap before the pump
delivers. READY in the plot is not a simulated node: the bench saves SKIP, not READY, and the
plot applies the controller's rule (rtl/gaterail_ctrl.sv: READY is set at the first rising CLK
edge after the synchronised EN at which SKIP is high) to the saved SKIP. So derived, READY
rises at 5.78 us after EN, 0.27 us after VOUT has entered the 2 % band.

![Start-up at tt](img/startup.png)

The plots were made by `python3 tools/datasheet_plots.py --startup DIR --regulation DIR
--run "signoff sim"`, DIR being each run's folder (spec/startup/tt, spec/regulation/tt); the
trim and corner tables by its --trim and --values options on the CI run's folders.

## Ripple in regulation

Run sim tt (regulation bench at tt, macro, core extracted; 50 uA into 200 pF, code 8, nodes
precharged near regulation, 60 clock cycles). The loop runs the pump for a few clock cycles
and then skips; the plot shows the last four limit cycles (1.35 us, from the fifth-last to the
last resume edge, where SKIP falls); a limit cycle lasts 6 or 7 clock cycles (0.30 or
0.35 us) here. Ripple in the plotted window: 63.3 mV peak to peak; the bench's ripple_pp over
its whole window (0.68 to 2.68 us): 63.5 mV. The run's figures are those of CI ff739db and CI 520156e at tt
to every printed digit: vout_mean 2.99998 V, ripple_pp 63.497 mV, efficiency 38.06 %, idd
0.3287 mA. The supply
current comes in pulses of up to 6.3 mA while the pump runs; its mean over the plotted window
is 0.325 mA.

![Regulation at tt](img/regulation.png)

## Trim

The law (the architecture, section Regulation and trim; tools/trim.py): code c selects the
divider tap with VOUT = Vmid x (1 + (c - 8) x 1.25 %), where Vmid is the output at the mid
code 8; code 0 is -10 %, code 15 is +8.75 %.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| VOUT / Vmid (%) | -10.0 | -8.75 | -7.5 | -6.25 | -5.0 | -3.75 | -2.5 | -1.25 | 0 | +1.25 | +2.5 | +3.75 | +5.0 | +6.25 | +7.5 | +8.75 |

Procedure, once per part:
1. With EN low, set code 8 (TRIM3 high); raise EN at 1.2 V and 27 C with the 50 uA load and
   the decap, and measure the mean of VOUT in regulation (Vm).
2. `python3 tools/trim.py Vm` prints the code: c = 8 + round((3.0 / Vm - 1) / 0.0125), half
   rounded up. A Vm outside 2.76 to 3.33 V (the trim's reach), missing or not a number is
   refused (exit status 1).
3. Lower EN, set the code on TRIM0..TRIM3, raise EN. The code is held while EN is high.

Before and after, CI 0075c59 (trim bench, tools/trim_bench.py: the regulation bench's
circuit at code 8 at 1.2 V and 27 C run for four whole limit cycles after settling, the
procedure, the same at the chosen code at the point; where a run lost its count it ran as
the 60-cycle regulation deck, design notes, note 35; macro, core extracted). The untrimmed output is measured at 1.2 V and 27 C, so it is the same for the
four supply/temperature points of a corner; errors against 3.0 V.

| point | untrimmed (V) | error before (%) | code | trimmed (V) | error after (%) |
|---|---|---|---|---|---|
| ff_hot_temp_0_vdd_1.08 | 2.9944 | -0.187 | 8 | 2.9923 | -0.256 |
| ff_hot_temp_0_vdd_1.32 | 2.9944 | -0.187 | 8 | 3.0032 | +0.106 |
| ff_hot_temp_100_vdd_1.08 | 2.9944 | -0.187 | 8 | 2.9932 | -0.226 |
| ff_hot_temp_100_vdd_1.32 | 2.9944 | -0.187 | 8 | 3.0048 | +0.159 |
| ss_cold_temp_0_vdd_1.08 | 3.0044 | +0.148 | 8 | 2.9998 | -0.007 |
| ss_cold_temp_0_vdd_1.32 | 3.0044 | +0.148 | 8 | 3.0156 | +0.519 |
| ss_cold_temp_100_vdd_1.08 | 3.0044 | +0.148 | 8 | 2.9993 | -0.022 |
| ss_cold_temp_100_vdd_1.32 | 3.0044 | +0.148 | 8 | 3.0119 | +0.397 |
| tt_sample_1 (60-cycle run after a lost count) | 2.9851 | -0.498 | 8 | 2.9851 | -0.498 |
| tt_sample_2 | 2.9950 | -0.167 | 8 | 2.9950 | -0.167 |
| tt_sample_3 | 2.9727 | -0.911 | 9 | 3.0115 | +0.385 |
| tt_sample_4 (60-cycle run after a lost count) | 3.0078 | +0.261 | 8 | 3.0078 | +0.261 |
| tt_sample_5 | 2.9871 | -0.431 | 8 | 2.9871 | -0.431 |
| tt_sample_6 (60-cycle run after a lost count) | 2.9773 | -0.755 | 9 | 3.0162 | +0.540 |
| tt_sample_7 | 2.9728 | -0.907 | 9 | 3.0112 | +0.374 |
| tt_sample_8 | 3.0065 | +0.217 | 8 | 3.0065 | +0.217 |
| tt_temp_0_vdd_1.08 | 2.9998 | -0.008 | 8 | 2.9943 | -0.190 |
| tt_temp_0_vdd_1.32 | 2.9998 | -0.008 | 8 | 3.0072 | +0.240 |
| tt_temp_100_vdd_1.08 | 2.9998 | -0.008 | 8 | 2.9988 | -0.039 |
| tt_temp_100_vdd_1.32 (60-cycle run after a lost count) | 2.9998 | -0.008 | 8 | 3.0093 | +0.309 |

In this run the untrimmed outputs of the samples lie within -0.91 % to +0.26 %, so the
procedure moved three of the eight samples (code 9) and left the rest at code 8: the error
after trim is set by the half-step rounding (up to 0.625 %) and the drift over supply and
temperature, -0.18 % to +0.37 % from the output at 1.2 V and 27 C (mostly with supply: low at
1.08 V, high at 1.32 V). A part needing more than one step was not simulated.

## Controller

rtl/gaterail_ctrl.sv, synthesised by Yosys to 12 of the kit's cells (three flip-flops, four
latches, the latch clock gate, gates and a tie cell) and simulated as their transistors in
every macro bench. Checks (CI 0075c59, benches logic and flow; the same figures in CI 520156e):
- self-checking bench (benches/logic/ctrl_tb.sv, Icarus, around a behavioural pump and
  comparator, on the RTL and on the synthesised netlist): 0 failures. It sweeps EN's edges
  across a clock period, changes TRIM while running, checks every CLKG pulse is a whole clock
  high phase, that BOOSTEN leads the first CLKG edge by half a period or more, READY, and
  regulation at codes 8, 0, 15 and 5. The cells' models have no delay: metastability is not
  simulated.
- reset test (benches/logic/ctrl_reset_tb.sv): 0 unknown outputs after EN low.
- the kit's stock OpenROAD flow (flow/run_ctrl.sh): routed with 0 violations; worst setup
  slack 38.86 ns (slow, 1.08 V, 125 C), worst hold slack 0.129 ns (fast, 1.32 V, -40 C),
  both with a 5 % derate and the flow's extracted parasitics. The routed block is not part of
  the macro's layout yet.

## Area and layout

Only the pump core is drawn (layout/pump_core.py, from the kit's PCells): 196.0 um x 233.8 um
= 45,832 um2. DRC: no violation with the kit's deck (density and antenna rules not run); LVS:
41 devices and 7 ports match (CI 0075c59, signoff/pump_core.toml). The rest of the macro (clock
buffer, controller, clkgen, boost, divider, comparator, VREF cap) is not drawn: the macro's
area and pin placement are not known yet.

![Pump core layout](pump_core_layout.png)

## Compact model

model/gaterail_model.py: Hsu and Lin, "Analysis of power efficiency for four-phase positive
charge pumps", sections 2 and 3 (output, eq. 1; supply current, eq. 8; efficiency, eqs. 11
and 12), with the terms of design review DR2 (clkgen's and the boost block's own charge a
pumping cycle, the fixed currents of comparator, controller and clock buffer, the divider as
a load that the output power excludes), the boost caps' charge from the BST swing through the
doubler, and pulse skipping as an effective clock rate; a short skip loop gives the ripple.
The model bench (tools/model_bench.py) fits it at each corner from the extracted core's
capacitances and its own block runs, then runs the whole macro in regulation beside it.
Figures below: **model**; the transistors' beside them are the macro (core extracted) or the
open-loop deck (clkgen, boost and core extracted, 10 pF and 50 uA plus the divider's
current).

Run: CI 520156e (the model bench at each corner, gear; macro and open-loop deck with the
core extracted). In CI 0075c59 (trapezoidal integration) the row model_agreement read 0.097
(tt: 38.05 against 37.95 %), 0.020 (ss_cold: 42.15 / 42.17 %) and 0.033 pp (ff_hot: 33.29 /
33.26 %); open-loop output, model / transistors, 4.310 / 4.324, 3.849 / 3.843 and 4.684 /
4.691 V; ripple 64.4 / 63.5, 52.0 / 66.7 and 64.2 / 72.2 mV.

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| efficiency, model / macro (row model_agreement: 3 pp) | 38.08 / 38.06 | 42.17 / 42.23 | 33.37 / 33.38 | % |
| supply current, model / macro | 328.3 / 328.7 | 329.3 / 326.3 | 340.5 / 337.6 | uA |
| open-loop output at 50 uA into 10 pF, model / transistors | 4.305 / 4.324 | 3.847 / 3.844 | 4.678 / 4.690 | V |
| ripple into 200 pF, model / macro | 63.7 / 63.5 | 51.4 / 64.1 | 63.9 / 72.2 | mV |
| pump's reach at 3.0 V, every cycle pumping (model) | 116.1 | 96.7 | 125.3 | uA |
| efficiency of eq. 12, every cycle pumping, 50 uA (model) | 47.6 | 49.6 | 43.3 | % |

The ripple of the skip loop is close at tt and 20 % (ss_cold) and 11 % (ff_hot) low: the
model's loop takes one clock of latency and the charge in the second half of a cycle, which
does not hold all the limit cycles of the transistors there. Where the supply current goes in
regulation at 50 uA (model, tt; uA): storage caps 274.2 ((N+1) I and the top plates), bottom
plates 2.8, boost caps through the doubler 11.9, clkgen's own 10.4, boost block's own 19.5,
fixed 9.4; the divider's 2.5 uA is part of the pump's load, inside the storage term.
Parameters at tt: C = 7.99 pF a stage, alpha = 0.0082, beta = 0.025, alpha_g = 0.027, beta_g = 0.065 (S1 to S4) and 0.43 (S5),
V_B = 2.57 V at BST, V_m = 0.17 V and R_sw = -1.35 kOhm (eq. 1's offset and slope, fitted
through 3.0 and 4.0 V; design notes, note 26).

![Model: efficiency and supply current against load](img/model_load.png)

Against load the supply current is nearly a straight line: every term that the pump's rate
sets grows with the load, and only the fixed currents (some 9 uA) do not, so efficiency falls
at light load (model: 23 % at 5 uA at tt). At ss_cold the pump reaches 96.7 uA at 3.0 V,
so that curve ends at 90 uA.

![Model: efficiency against supply](img/model_supply.png)

The supply curves move each corner's fit along VDD by a first-order law (boost rail, own
charges and fixed currents in proportion to VDD; capacitances, ratios, V_m and R_sw as
fitted): the transistors' speed is not in it.

Held against the transistors at tt (doc/curves_check.md, generated by tools/curves_check.py,
`make curves-check`; run: `signoff sim signoff/curves/gaterail.toml` of the model bench at tt
and of the regulation bench at 20 uA, 80 uA and 1.08 V, tree of c399e4d; macro, core
extracted). The model's figures are those of the tt curves above, from that run's own fit at
tt, which gives the figures of CI 520156e at tt to the digits printed in this section; the
macro's are the whole macro in regulation, code 8, 200 pF. Model / macro:

| point (tt, 27 C) | efficiency (%) | supply current (uA) | macro's mean output (V) |
|---|---|---|---|
| 20 uA, 1.2 V | 34.24 / 34.03 | 146.0 / 146.0 | 3.0120 |
| 50 uA, 1.2 V (the model bench's macro run) | 38.08 / 38.06 | 328.3 / 328.7 | 3.0000 |
| 80 uA, 1.2 V | 39.18 / 39.03 | 510.5 / 496.8 | 2.9867 |
| 50 uA, 1.08 V | 41.57 / 41.34 | 334.1 / 336.3 | 2.9939 |

The efficiency agrees within 0.23 points at all four; the supply current within 0.7 % but at
80 uA, where the model's is 2.7 % high. The model regulates at exactly 3.0 V, while the
macro's mean output moves with the load (12 mV above 3.0 V at 20 uA, 13 mV below at 80 uA);
the 1.08 V point holds the first-order supply law at one supply. Not held against the
transistors: the ss_cold and ff_hot curves, loads below 20 uA or above 80 uA, other supplies,
and the ripple against decap (the macro's ripple is simulated with 200 pF only).

![Model: ripple against decap](img/model_ripple.png)

The curves were made by `python3 tools/model_curves.py --run "CI 520156e" tt=DIR
ss_cold=DIR ff_hot=DIR` from the CI run's model folders (spec/model/CORNER/model_params.json).

## Not met

From signoff/pending and CI 0075c59:
- Ripple stretch goal, 60 mV: not met at any corner. Best 63.5 mV (tt); 66.7 mV (ss_cold),
  72.2 mV (ff_hot). The binding 120 mV row is met. Three attempts (design notes, note 29):
  with the storage caps at 0.7 C the schematic core gave 51.1 / 48.6 / 52.8 mV at some
  2 points of efficiency; not taken this round.
- Conduction window of 12 ns at ss_cold (the plan's, a project row): 11.87 ns (clkgen bench;
  it had read 12.15 ns at a loose tolerance, design notes, note 32). The macro's rows at
  ss_cold hold with it.
- Simulation cost (design review DR16 to DR18): 21,473 s of transient analysis against
  12,000 s and 56 minutes on eight cores against 30 in CI 0075c59; 5.2 s a clock cycle
  (regulation, tt) against 2 s (README, section Simulation speed).
- The compact model's ripple runs 22 % (ss_cold) and 11 % (ff_hot) below the transistors'
  in CI 0075c59 (20 % and 11 % in CI 520156e; section Compact model); no row holds it.

## Appendix: corner summary of CI 0075c59

Written by `python3 tools/datasheet_plots.py --values build/signoff/gaterail/spec/values.csv
--run "CI 0075c59"` in the CI run's clone
(least, typical and greatest of each row over its corners, points and samples; the value
"schematic" in values.csv is signoff's label for the macro benches, see Runs). The open_loop
row's two figures are mean - 3 sigma and mean + 3 sigma.

| row | min (where) | typ (tt) | max (where) | unit | figures |
|---|---|---|---|---|---|
| function_tt | 3 (tt) | 3 | 3 (tt) | V | 1 |
| function | 3 (ss_cold) | 3 | 3.004 (ff_hot) | V | 3 |
| vout_trimmed | 2.992 (ff_hot temp=0 vdd=1.08) | - | 3.016 (ss_cold temp=0 vdd=1.32) | V | 12 |
| trim_mismatch | -0.4977 (tt sample 1) | - | 0.5404 (tt sample 6) | % | 8 |
| open_loop | 0.859 (ss_cold, 3sigma of 16 samples) | - | 0.8721 (ss_cold, 3sigma of 16 samples) | V | 2 |
| startup | 6.965 (ss_cold) | - | 6.965 (ss_cold) | us | 1 |
| ripple | 0.06348 (tt) | 0.06348 | 0.07217 (ff_hot) | V | 3 |
| ripple_stretch | 0.06348 (tt) | 0.06348 | 0.07217 (ff_hot) | V | 3 |
| efficiency | 33.26 (ff_hot) | 37.95 | 42.17 (ss_cold) | % | 3 |
| efficiency_stretch | 37.95 (tt) | 37.95 | 37.95 (tt) | % | 1 |
| supply_current | 0.3297 (tt) | 0.3297 | 0.3297 (tt) | mA | 1 |
| model_agreement | 0.01995 (ss_cold) | 0.09694 | 0.09694 (tt) | pp | 3 |
| logic_bench | 0 (tt) | 0 | 0 (tt) |  | 1 |
| logic_reset | 0 (tt) | 0 | 0 (tt) |  | 1 |
| logic_setup_slack | 38.86 (tt) | 38.86 | 38.86 (tt) | ns | 1 |
| logic_hold_slack | 0.129 (tt) | 0.129 | 0.129 (tt) | ns | 1 |
| logic_route | 0 (tt) | 0 | 0 (tt) |  | 1 |
| startup_hv_stress | 2.42 (ss_cold) | - | 2.42 (ss_cold) | V | 1 |
| startup_cut_hv_stress | 2.982 (tt) | 2.982 | 3.249 (ff_hot) | V | 2 |
| startup_cut_peak_lead | 2.167 (tt) | 2.167 | 2.169 (ff_hot) | us | 2 |
| startup_cut_boost_rail | 2.241 (tt) | 2.241 | 2.431 (ff_hot) | V | 2 |
| startup_cut_vout | 1.442 (tt) | 1.442 | 1.473 (ff_hot) | V | 2 |
| regulation_hv_stress | 2.105 (ss_cold) | 2.335 | 2.553 (ff_hot) | V | 3 |
| regulation_lv_stress | 1.209 (ss_cold) | 1.305 | 1.396 (ff_hot) | V | 3 |
| s1_conduction_vgs | 1.758 (ss_cold) | 1.973 | 1.973 (tt) | V | 2 |
| clkgen_spacing | 1.646 (ff_hot) | 2.369 | 3.67 (ss_cold) | ns | 3 |
| clkgen_window | 11.87 (ss_cold) | 17.19 | 19.14 (ff_hot) | ns | 3 |
| clkgen_park | 1 (tt) | 1 | 1 (tt) |  | 3 |
| comparator_correct | 1 (tt) | 1 | 1 (tt) |  | 3 |
| comparator_decision | 2.519 (tt) | 2.519 | 3.495 (ff_hot) | ns | 3 |
| comparator_kickback | 0.0006742 (tt) | 0.0006742 | 0.01527 (ff_hot) | mV | 3 |
| divider_ratio | 0.001782 (tt) | 0.001782 | 0.00574 (ff_hot) | % | 3 |
| divider_monotonic | 1 (tt) | 1 | 1 (tt) |  | 3 |
| divider_step | -0.5965 (ss_cold) | 0.4096 | 0.4096 (tt) | % | 3 |
| regulation_in_loop | 1 (tt) | 1 | 1 (tt) |  | 3 |
| boost_rail | 1.961 (ss_cold) | 2.175 | 2.361 (ff_hot) | V | 3 |
| switch_vgs_s1 | 1.758 (ss_cold) | - | 1.758 (ss_cold) | V | 1 |
| switch_vgs_s2 | 1.594 (ss_cold) | - | 1.594 (ss_cold) | V | 1 |
| switch_vgs_s3 | 1.598 (ss_cold) | - | 1.598 (ss_cold) | V | 1 |
| switch_vgs_s4 | 1.598 (ss_cold) | - | 1.598 (ss_cold) | V | 1 |
| switch_vgs_s5 | 1.731 (ss_cold) | - | 1.731 (ss_cold) | V | 1 |
