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
| CI c4c2486 | clean-clone CI run of commit c4c2486 (`time bash .ci/run` in a clone beside shared/, eight cores: both SIGNOFF PASS, the lock compared, 70.7 minutes). Since CI 23ad7c6 the circuits and benches are the same (documents, comments, tests and a check's place in the event view's generator changed, its written view byte for byte the same), and its values.csv gives every line of this datasheet's trim and corner tables unchanged; it is named here for the simulation cost only. |
| CI 23ad7c6 | clean-clone CI run of commit 23ad7c6 (`bash .ci/run`: `signoff run signoff/gaterail.toml` and `signoff/pump_core.toml`, both SIGNOFF PASS; 122.5 minutes on the slower machine of design notes, notes 48 to 51), figures from its values.csv and its run folders' logs. Against CI 2fc6409: the power-on reset and READY's count in the macro (notes 41 to 43), the output-short clamps XMC, XMD and XME in the drawn core (notes 44 and 46), the VREF pin's 1 kOhm (note 45), gear integration in every deck (note 45), and the controller's event view in XSPICE's own digital models in headroom, startup, startup_cut, short and the trim bench's count runs (note 50); regulation and the model bench keep the controller as transistors. |
| CI 2fc6409 | clean-clone CI run of commit 2fc6409 (`bash .ci/run`: `signoff run signoff/gaterail.toml` and `signoff/pump_core.toml`, both SIGNOFF PASS), figures from its values.csv and its run folders' logs. Against CI 0075c59: clkgen's gap and guard delays are shorter (design notes, note 36), the trim runs stop once on an in-deck count (note 37), the headroom and the model bench's open-loop runs start on their settled cycle and run 22 and 30 cycles (notes 38, 40), and the start-up run ends 2 us after its first skip (note 39); trapezoidal integration, every deck at reltol 1e-4, the whole start-up at ss_cold only (tt and ff_hot: its first 2.5 us). |
| CI 0075c59 | clean-clone CI run of commit 0075c59 (gaterail SIGNOFF OPEN with clkgen_window at ss_cold on the pending list, pump_core SIGNOFF PASS): the circuits of CI 520156e, the benches as CI 2fc6409's but for the changes named there; quoted where a figure was not run again. |
| CI 520156e | clean-clone CI run of commit 520156e (`bash .ci/run`: `signoff run signoff/gaterail.toml` and `signoff/pump_core.toml`, both SIGNOFF PASS), figures from its values.csv and its run folders' logs. The circuits are those of CI ff739db (the run before it; every figure of this table but the headroom bench's agrees with that run's to the digits printed here); the headroom bench now starts precharged. |
| datasheet runs | `make datasheet-runs` (signoff/datasheet/gaterail.toml: the startup and regulation benches at tt with their waveforms written) on the tree of f6f3be4: the circuits of CI 2fc6409; the startup deck then still ran 3 us past its first skip (design notes, note 39). |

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
| EN | in | 0 / VDD, active high | asynchronous; synchronised to CLK by two flip-flops before the pump's clock gate opens. EN low, or the macro's power-on reset while VDD is not valid (section Power-up): pump stopped, boost rail held at VDD, READY cleared, trim latches transparent. EN may be tied high: the power-on reset then starts the pump once VDD is valid. | 1 kOhm, 50 fF; rises at 100 ns |
| TRIM0..TRIM3 | in | 0 / VDD, TRIM0 the LSB | trim code, static. Captured while EN is low, held while EN is high (kit latches). Code 8 (TRIM3 high, the rest low) is the untrimmed mid code. | 1 kOhm, 50 fF, code 8 |
| VOUT | out | 3.0 V (hv) | the rail. Needs the tile's 200 pF decap on it. Simulated with 200 pF and 50 uA only (10 pF in the open-loop headroom bench); other loads and decaps: the model's curves (section Compact model). | 200 pF and a 50 uA ideal sink |
| READY | out | 0 / VDD | power good. Rises at the first rising CLK edge after the synchronised enable at which the comparator skips (VOUT has reached its target); falls at the 15th rising CLK edge in a row at which the comparator did not skip (0.75 us at 20 MHz: VOUT has left regulation, e.g. a shorted or overloaded output; regulation at full load pumps bursts of at most 5 cycles, section Controller); rises again at the first edge after a skip. Cleared at once by EN low or the power-on reset. It marks the first skipped cycle, not a settled output (see Start-up). | open |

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
| output, mean in regulation, code 8 | 2.9985 (tt) | 2.9985 | 3.0048 (ff_hot) | V | 2.85 to 3.15 at tt, 2.76 to 3.33 at every corner | CI 23ad7c6 (ss_cold 3.0001) | macro, core extracted |
| output after trim, 12 supply/temperature points | 2.9924 (ff_hot, 1.08 V, 0 C) | | 3.0128 (ss_cold, 1.32 V, 0 C) | V | 2.94 to 3.06 | CI 23ad7c6 (the trim bench's count runs on the controller's event view, note 50) | macro, core extracted |
| error after trim, 8 mismatch samples at tt | -0.564 (sample 8) | | +0.501 (sample 7) | % | -2 to 2 | CI 23ad7c6 (event view, as above) | macro, core extracted |
| ripple, peak to peak | 63.7 (tt) | 63.7 | 68.1 (ss_cold) | mV | 120 (stretch 60: not met) | CI 23ad7c6 (ff_hot 64.7) | macro, core extracted |
| efficiency, output power (with the decap's stored-energy change) over all power from VDD, whole limit cycles | 33.0 (ff_hot) | 37.7 | 42.0 (ss_cold) | % | 22 (stretch 30 at tt: met) | CI 23ad7c6 | macro, core extracted |
| supply current in regulation | 0.332 (tt) | 0.332 | 0.340 (ff_hot) | mA | 0.8 at tt | CI 23ad7c6 (row at tt; ss_cold 0.338 and ff_hot from the regulation run logs) | macro, core extracted |
| start-up, EN to within 2 % of final | 5.26 (ff_hot) | 5.51 | 6.82 (ss_cold) | us | 25 at ss_cold | CI 23ad7c6 at ss_cold (the row; the controller's event view, note 50); tt from the datasheet runs (5.51 us, as CI 520156e); ff_hot from CI 520156e (gear), the last run of the whole start-up there | macro, core extracted |
| start-up overshoot above the final mean | 30.6 (tt) | 30.6 | 34.0 (ff_hot) | mV | none | CI 23ad7c6 at ss_cold (32.9); tt from the datasheet runs; ff_hot from CI 520156e | macro, core extracted |
| open-loop output minus 3.0 V, 50 uA into 10 pF (headroom bench, from its settled cycle) | 0.921 (ss_cold, mean - 3 sigma of 16 samples; mean 0.927, sigma 2.1 mV) | 1.397 (tt, nominal) | | V | mean - 3 sigma >= 0.1 at ss_cold | CI 23ad7c6 (note 1; the controller's event view) | macro, core extracted |
| open-loop output, pump core alone, 50 uA | 3.749 (ss_cold) | 4.177 | 4.528 (ff_hot) | V | 3.1 | CI 23ad7c6, signoff/pump_core.toml | core extracted |
| worst hv device voltage, start-up from 0 V | 2.20 (ss_cold) | 2.59 | 3.07 (ff_hot) | V | 3.3 | CI 23ad7c6 (tt and ff_hot: the first 2.5 us, where it peaks; event view) | macro, core extracted |
| worst hv device voltage, regulation | 2.11 (ss_cold) | 2.33 | 2.55 (ff_hot) | V | 3.3 | CI 23ad7c6 | macro, core extracted |
| worst lv device voltage, regulation, at the listed nodes (note 2) | 1.21 (ss_cold) | 1.30 | 1.40 (ff_hot) | V | 1.45 | CI 23ad7c6 | macro, core extracted |
| boost rail VB, least under the pump's BST load | 1.955 (ss_cold) | 2.169 | 2.357 (ff_hot) | V | 1.9 | CI 23ad7c6 | boost + core extracted |
| switch \|Vgs\| in conduction, S1 to S5, ss_cold, least over 16 mismatch samples | 1.561 (S2) | | 1.713 (S1) | V | 1.5 | CI 23ad7c6 (nominal sample, the rows' figures: 1.567 (S2) to 1.721 (S1); S5 1.677, 8 mV less with XME, design notes, note 46) | macro, core extracted |
| clkgen conduction window | 12.59 (ss_cold) | 17.76 | 19.60 (ff_hot) | ns | 12 (the plan's) | CI 23ad7c6 (11.87 at ss_cold in CI 0075c59, before the gap and guard were shortened, design notes, note 36) | schematic |
| clkgen BST-to-PHI, gap and guard spacing, least | 1.65 (ff_hot) | 2.11 | 3.32 (ss_cold) | ns | 1.5 | CI 23ad7c6 (with the pump's light load, gap and guard at ff_hot 1.54 and 1.58, note 36) | schematic |
| comparator decision time, 1 mV | 2.51 (tt) | 2.51 | 3.43 (ff_hot) | ns | 10 | CI 23ad7c6 | schematic |
| comparator kickback at FB and VREF | 0.0007 (tt) | 0.0007 | 0.015 (ff_hot) | mV | 1 | CI 23ad7c6 | schematic |
| divider tap ratio error over the 16 codes, DC | 0.0018 (tt) | 0.0018 | 0.0057 (ff_hot) | % | 0.1 | CI 23ad7c6 | schematic |
| divider step error, half a period after a VOUT step | -0.59 (ss_cold) | +0.41 | +0.41 (tt) | % | -3 to 3 | CI 23ad7c6 (code 8 only; codes 0 and 15 not built, signoff/pending) | schematic |

Note 1: the headroom bench starts its nodes where the run lands on its settled cycle and
reads its figures over 4 whole cycles after 18 (design notes, notes 38 and 40): within
0.1 mV of runs of 60 cycles at tt and ss_cold (vout_slope 2 to 9 mV/us over the 17 runs of CI
2fc6409). The earlier 40-cycle run from a cruder start read the open-loop output 40 to
52 mV low (CI 0075c59: 0.859 V mean - 3 sigma at ss_cold).

Note 2: every worst lv device voltage in this datasheet (this table, the tables of sections
Power-up and Output short, and the appendix's rows regulation_lv_stress and short_lv_stress)
is the benches' lv stress measure (benches/lv_stress.inc): the largest of VDD and of each
listed node's voltage to VSS and to VDD, at the corners named with it (no lv figure is read at
the trim points). Its nodes are clkgen's PHI1, PHI2, BL1, BL2, RD1 and RD2; the boost block's
CKA, CKB, CKX, BL1B, BL2B and ENB; the divider's taps TAP0 to TAP15, its tree's inner nodes
and FB; and VREF. It takes every other lv node as lying between the rails. The lv figures
leave out the inner nodes of clkgen's NAND4 stacks. Such a node falls below VSS when its upper
gates turn off, and the off NMOS above it then exceeds 1.45 V from drain to source: in
regulation at 1.32 V (every process at 0 C, tt and ss at 100 C), and at typical when EN goes
low (design notes, note 52; signoff/pending, lv_stress_clkgen_nand4). At the three corners in
regulation that NMOS stays within 1.45 V but above the figures given here.

The corner summary of every row of CI 23ad7c6, as tools/datasheet_plots.py writes it from
values.csv, is in the appendix.

## Start-up

Datasheet runs (startup bench at tt, macro, core extracted; every node from 0 V, EN rising at
100 ns, 50 uA into 200 pF, code 8; that run ended 3 us after the first skipped cycle, the
sign-off's now ends 2 us after it, design notes, note 39). Start-up time, EN to the last
time VOUT is outside 2 % of its final mean: 5.51 us (t_settle 5.51 us as the bench printed
it with its 2 us final window, 5.5103 us from the waveform with the 1 us window of
tools/datasheet_plots.py; CI 520156e read 5.5112 us). Final mean 3.0006 V over the last
1 us, overshoot 30.6 mV. VOUT first dips below 0 V just after EN, where the bench's ideal
50 uA sink discharges the decap before the pump delivers. READY in the plot is not a
simulated node: the bench saves SKIP, not READY, and the plot applies the controller's rule
(rtl/gaterail_ctrl.sv: READY is set at the first rising CLK edge after the synchronised EN at
which SKIP is high) to the saved SKIP. So derived, READY rises at 5.78 us after EN, 0.27 us
after VOUT has entered the 2 % band.

![Start-up at tt](img/startup.png)

The plots were made by `python3 tools/datasheet_plots.py --startup DIR --regulation DIR
--run "datasheet runs, tree f6f3be4"`, DIR being each run's folder (build/datasheet/spec/
startup/tt_waves, build/datasheet/spec/regulation/tt_waves); the
trim and corner tables by its --trim and --values options on the CI run's folders.

## Power-up

The controller is held in reset by EN low or by the macro's power-on reset (circuits/por.sp),
whichever holds it: the enable synchroniser, BOOSTEN and READY are cleared and the trim
latches are transparent while PORN is low, so after a power-up the held code is the code on
TRIM and nothing depends on what EN did while VDD ramped. PORN rises a release delay after
VDD has crossed the release threshold and falls again when VDD dips below the re-arm
threshold; a new delay follows. The threshold is a PNP's base-emitter voltage plus a PTAT step
(it moves with temperature and hardly with the MOS corners), above the least supply at which
the controller's cells and the comparator work (0.65 V at ss_cold, 0.6 V at tt and ff_hot:
a sweep by hand, design notes, note 41) and below 1.08 V at every corner. Ramps from 0 V to
1.2 V in 1 us, 10 us, 100 us and 1 ms each give one clean rise of PORN (row por_ramps).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| release threshold, rising VDD (row por_release, at most 1.08 V) | 0.867 V | 0.910 V | 0.753 V |
| re-arm threshold, falling VDD | 0.822 V | 0.867 V | 0.696 V |
| hysteresis (row por_hysteresis, at least 25 mV) | 44.7 mV | 43.1 mV | 57.2 mV |
| release delay (row por_delay, 0.5 to 5 us) | 1.72 us | 2.47 us | 1.05 us |
| static current at 1.2 V (row por_current, at most 1 uA) | 650 nA | 560 nA | 749 nA |

Figures: the por bench (benches/por.sp, the block alone, schematic) in CI 5c42d9c (gear;
every por row met at the three corners), but the re-arm thresholds, from `signoff sim
signoff/gaterail.toml por --corner C` on the tree of ca49aa0 with trapezoidal integration
(there the delays read 1.87, 2.62 and 1.28 us, the other figures within 1 mV, 0.2 mV and
0.1 nA).

EN and TRIM during the ramp: EN may be high or low while VDD ramps; with EN high and CLK
running the pump starts by itself two clock cycles after PORN rises. TRIM must be static from
before PORN rises until EN has risen and two clock cycles have passed, when the trim latches
close; the held code is the one TRIM shows then. CLK may run or not during the ramp.

The whole macro powered up with EN tied high (benches/powerup.sp, `make powerup`, outside CI):
VDD from 0 V to the corner's supply in 10 us, code 9 on TRIM, the controller's flip-flops
started at 1 and its trim latches at the inverse of TRIM (the state a missing reset would
leave worst), gear integration; results in doc/powerup.md.

| macro, core extracted | ss_cold (tree of 17a8906, trap) | ff_hot (tree of a1f9e71, gear) |
|---|---|---|
| held code at the end (TRIM 9, latches started at 6) | 9 | 9 |
| VOUT settled (2 %), from the ramp's start | 17.27 us | 12.21 us |
| READY's first rise | 17.63 us | 12.43 us |
| worst hv / lv device voltage (lv at the listed nodes, section Electrical characteristics, note 2) | 2.390 / 1.218 V | 2.678 / 1.399 V |

Neither run is on the signed-off tree (doc/powerup.md says what each lacks); the ff_hot run
stopped on its time step at its planned end. Both runs' READY and release measures had a
fault, mended since; from the figures above READY rose after VOUT had settled.

## Ripple in regulation

Datasheet runs (regulation bench at tt, macro, core extracted; 50 uA into 200 pF, code 8,
nodes precharged near regulation, 60 clock cycles). The loop runs the pump for a few clock
cycles and then skips; the plot shows the last four limit cycles (1.35 us, from the
fifth-last to the last resume edge, where SKIP falls). Ripple in the plotted window:
63.6 mV peak to peak; the bench's ripple_pp over its whole window: 64.3 mV. The run's
figures are those of CI 2fc6409 at tt to every printed digit: vout_mean 2.99894 V, ripple_pp
64.327 mV, efficiency 38.006 %, idd 0.3298 mA.

![Regulation at tt](img/regulation.png)

## Output short

A short from VOUT to VSS (10 Ohm, four clock cycles) takes the 200 pF decap to about 0 V within
some 10 ns; the pump goes on running into it. Three clamps in the pump core bound the stress:
two hv NMOS diodes from VDD (XMC on S5's gate, XMD on N4; off in regulation, where their
source sits above VDD) hold S5's gate and the last stage node N4 near VDD - Vtn, so S5 no
longer drains N4 into the short below ground and PHI2's fall no longer takes N4 to -1.3 V
(without them S4 saw 4.19 V at ff_hot, design review DR23); and XME, an hv PMOS diode from N4
to VOUT on S5's well, carries N4's charge into the short when PHI2 rises with S5 still off
(without it S5 saw 3.61 V at tt and 3.50 V at ss_cold, N4 - VOUT; design notes, note 46). XME
conducts only in the pumping direction, in parallel with S5, and costs 1.6 mV of open-loop
margin and 8 mV of S5's |Vgs| at ss_cold. When the short is released the macro starts up
again from its charged boost rail. READY falls 15 clock cycles after the last skipped cycle,
so during the recovery, and rises at the first skip after it.

With the controller's event view in XSPICE's own digital models (design notes, note 50) the
bench runs through its recovery at every corner, with every row met (table). With the
controller as transistors its run at tt stops at 2.525 us on "timestep too small" at the
power-on reset's PNP (notes 46 and 48), so the bench takes the event view, as the start-ups
and headroom do. The view is held against the transistors in headroom at ss_cold and the cut
start-up at tt (note 50); the short itself has no transistor-view figure to set beside it.

Bench: benches/short.sp, the regulation bench's circuit (code 8, 50 uA into 200 pF), the short
from 0.5 to 0.7 us (four clock cycles; the worst phase found), run to the first resume edge
after the release. Figures with XME, macro, core extracted, the controller's XSPICE event view:
CI 23ad7c6 (the rows short_*; the same figures as the runs of `signoff sim
signoff/gaterail.toml short --corner C` on that view before it, design notes, note 50);
N4 - VOUT from the runs of note 46 (tree of 06db694, controller as transistors; tt to its
stop, ss_cold and ff_hot to 1.2 us). "Before XME": CI 5c42d9c.

| figure | tt | ss_cold | ff_hot | before XME (tt / ss_cold / ff_hot) | limit |
|---|---|---|---|---|---|
| worst hv device voltage | 3.088 V (S4, N3 - N4) | 2.893 V (S4, N3 - N4) | 3.222 V (S4, N3 - N4) | 3.612 (S5) / 3.496 (S5) / 3.050 V (S4) | 3.3 V |
| N4 - VOUT (across S5 and XME) | 2.614 V | 2.296 V | 2.113 V | 3.612 / 3.496 V / - | 3.3 V |
| worst lv device voltage, at the listed nodes (section Electrical characteristics, note 2) | 1.330 V | 1.215 V | 1.406 V | 1.307 / 1.215 / 1.403 V | 1.45 V |
| from the release to the first skipped cycle | 5.23 us | 6.78 us | 4.68 us | 5.43 / 6.93 / 4.88 us | 12 us (project row) |
| READY low after the short, high at the end | yes | yes | yes | - | - |

With the short at 1.0 us, after the loop's first skip (tree of 2bc9415, before XME, tt and
ss_cold), READY was high when the short began, fell during the recovery and was high again
at the run's end. The clamps' drain-source voltage peaks at 2.61 V (XME's N4 - VOUT, tt); XMC's
and XMD's sources' junctions to the substrate reach N4's pumped high (3.85 V at ff_hot in CI
5c42d9c), as the switches' n-wells do. Nothing was run at mismatch, at the crossings, at codes
0 and 15, or with other short lengths.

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

Before and after, CI 23ad7c6 (trim bench, tools/trim_bench.py: the regulation bench's
circuit at code 8 at 1.2 V and 27 C run until its fifth resume edge after settling, the
procedure, the same at the chosen code at the point; a run that fails in any way runs again
as the 60-cycle regulation deck, design notes, notes 35 and 37, which no run of this CI did;
the count runs take the controller's event view, note 50; macro, core extracted). The
untrimmed output is measured at 1.2 V and 27 C, so it is the same for the four
supply/temperature points of a corner; errors against 3.0 V. Table written by
`python3 tools/datasheet_plots.py --values build/signoff/gaterail/spec/values.csv --trim
build/signoff/gaterail/spec/trim --run "CI 23ad7c6"` in that run's clone.

| point | untrimmed (V) | error before (%) | code | trimmed (V) | error after (%) |
|---|---|---|---|---|---|
| ff_hot_temp_0_vdd_1.08 | 2.9945 | -0.183 | 8 | 2.9924 | -0.254 |
| ff_hot_temp_0_vdd_1.32 | 2.9945 | -0.183 | 8 | 3.0041 | +0.138 |
| ff_hot_temp_100_vdd_1.08 | 2.9945 | -0.183 | 8 | 2.9930 | -0.232 |
| ff_hot_temp_100_vdd_1.32 | 2.9945 | -0.183 | 8 | 3.0052 | +0.172 |
| ss_cold_temp_0_vdd_1.08 | 3.0027 | +0.089 | 8 | 3.0001 | +0.004 |
| ss_cold_temp_0_vdd_1.32 | 3.0027 | +0.089 | 8 | 3.0128 | +0.428 |
| ss_cold_temp_100_vdd_1.08 | 3.0027 | +0.089 | 8 | 2.9979 | -0.071 |
| ss_cold_temp_100_vdd_1.32 | 3.0027 | +0.089 | 8 | 3.0128 | +0.426 |
| tt_sample_1 | 2.9985 | -0.049 | 8 | 2.9985 | -0.049 |
| tt_sample_2 | 3.0090 | +0.301 | 8 | 3.0090 | +0.301 |
| tt_sample_3 | 3.0137 | +0.455 | 8 | 3.0137 | +0.455 |
| tt_sample_4 | 3.0108 | +0.361 | 8 | 3.0108 | +0.361 |
| tt_sample_5 | 3.0013 | +0.042 | 8 | 3.0013 | +0.042 |
| tt_sample_6 | 3.0086 | +0.285 | 8 | 3.0086 | +0.285 |
| tt_sample_7 | 2.9783 | -0.723 | 9 | 3.0150 | +0.501 |
| tt_sample_8 | 2.9831 | -0.564 | 8 | 2.9831 | -0.564 |
| tt_temp_0_vdd_1.08 | 2.9999 | -0.002 | 8 | 2.9948 | -0.174 |
| tt_temp_0_vdd_1.32 | 2.9999 | -0.002 | 8 | 3.0070 | +0.235 |
| tt_temp_100_vdd_1.08 | 2.9999 | -0.002 | 8 | 2.9957 | -0.142 |
| tt_temp_100_vdd_1.32 | 2.9999 | -0.002 | 8 | 3.0097 | +0.324 |

In this run the untrimmed outputs of the samples lie within -0.72 % to +0.46 %, so the
procedure moved one of the eight samples (sample 7, code 9) and left the rest at code 8: the
error after trim is set by the half-step rounding (up to 0.625 %) and the drift over supply
and temperature, -0.17 % to +0.36 % from the output at 1.2 V and 27 C (mostly with supply:
low at 1.08 V, high at 1.32 V). The samples' draws differ from CI 2fc6409's, whose circuit
had fewer devices. A part needing more than one step was not simulated.

## Controller

rtl/gaterail_ctrl.sv, synthesised by Yosys to 23 of the kit's cells, 370 transistors (seven
flip-flops, four latches, the latch clock gate, gates and a tie cell; 12 cells and 208
transistors before the power-on reset input and READY's count) and simulated as their
transistors in every macro bench. One reset, EN low or PORN low, clears every flip-flop at
once. READY's count is a 4-bit shift register held at zero while SKIP is high: READY falls at
the 15th rising edge in a row without a skip. The longest burst of pumping cycles at full load
(50 uA into 200 pF, code 8) in the regulation bench's macro runs, counted at the rising CLK
edges after 0.525 us (`signoff sim signoff/gaterail.toml regulation --corner C --at waves=1`,
tree of cbdc43e, before the count): 3 at tt, 5 at ss_cold, 3 at ff_hot, 4 at tt and 1.08 V,
5 at ff_hot's process and passives at 1.08 V, 5 at ss_cold's at 100 C (that run stopped at
2.43 us on its time step, 39 edges read). 15 is three times the longest; a load or code that
pumps longer bursts (not simulated) would drop READY until the next skip.

Checks (CI 5c42d9c, benches logic and flow):
- self-checking bench (benches/logic/ctrl_tb.sv, Icarus, around a behavioural pump and
  comparator, on the RTL and on the synthesised netlist): 0 failures. It sweeps EN's edges
  across a clock period, changes TRIM while running, checks every CLKG pulse is a whole clock
  high phase, that BOOSTEN leads the first CLKG edge by half a period or more, READY's rise,
  its fall at exactly the 15th edge without a skip (output shorted, load stepped past the
  pump's step) and its rise at the next skip, that it does not fall in regulation (bursts of
  up to 13 cycles at a heavy load), the power-on reset with EN high (BOOSTEN and READY cleared
  at once, the held code then TRIM), and regulation at codes 8, 0, 15 and 5. The cells'
  models have no delay: metastability is not simulated.
- reset test (benches/logic/ctrl_reset_tb.sv): 0 unknown outputs after EN low, and after the
  power-on reset with EN high from t = 0.
- the kit's stock OpenROAD flow (flow/run_ctrl.sh): routed with 0 violations; worst setup slack 38.85 ns (slow, 1.08 V, 125 C), worst hold slack 0.105 ns (fast, 1.32 V, -40 C), both with a 5 % derate and the flow's extracted parasitics (CI 5c42d9c; the logic bench there: 0 failures, 0 unknown outputs). The routed block is not
  part of the macro's layout yet.

## Area and layout

Only the pump core is drawn (layout/pump_core.py, from the kit's PCells): 230.2 um x 233.8 um
= 53,814 um2 with the three output-short clamps east of S5 (XMC, XMD and XME; 196.0 um wide
before them). DRC: no violation with the kit's deck (density and antenna rules not run); LVS
match (`signoff run signoff/pump_core.toml`, SIGNOFF PASS on the tree of 06db694, design
notes, note 46; open-loop output of the extracted core 3.749 V at ss_cold). The rest of the macro (clock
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

Run: CI 2fc6409 (the model bench at each corner; macro and open-loop deck with the core
extracted). The open-loop deck now starts on its settled cycle and runs 30 cycles (design
notes, note 38); its start was fitted before clkgen's gap and guard were shortened, and
against runs of 60 cycles on the tree of CI 2fc6409 it reads 0.8, 1.3 and 1.8 mV low at tt,
ss_cold and ff_hot (note 40). CI 0075c59, for comparison: model_agreement 0.097 / 0.020 / 0.033 pp, ripple, model /
macro, 64.4 / 63.5, 52.0 / 66.7 and 64.2 / 72.2 mV.

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| efficiency, model / macro (row model_agreement: 3 pp) | 38.11 / 38.01 | 42.30 / 42.27 | 33.36 / 33.35 | % |
| supply current, model / macro | 328.0 / 329.8 | 328.4 / 328.6 | 340.7 / 341.8 | uA |
| open-loop output at 50 uA into 10 pF, model / transistors | 4.319 / 4.395 | 3.862 / 3.925 | 4.698 / 4.779 | V |
| ripple into 200 pF, model / macro | 64.0 / 64.3 | 53.5 / 63.7 | 63.9 / 64.0 | mV |
| pump's reach at 3.0 V, every cycle pumping (model) | 114.2 | 95.5 | 123.3 | uA |
| efficiency of eq. 12, every cycle pumping, 50 uA (model) | 47.8 | 49.9 | 43.5 | % |

The ripple of the skip loop is close at tt and ff_hot and 16 % low at ss_cold: the model's
loop takes one clock of latency and the charge in the second half of a cycle, which does not
hold all the limit cycles of the transistors there. The model's open-loop output lies 63 to
81 mV below the transistors' now that their run is settled (note 38; eq. 1's offset and
slope are fitted through 3.0 and 4.0 V, not at the open-loop point). Where the supply current
goes in regulation at 50 uA (model, tt; uA): storage caps 274.3 ((N+1) I and the top
plates), bottom plates 2.8, boost caps through the doubler 11.9, clkgen's own 9.9, boost
block's own 19.3, fixed 9.7; the divider's 2.5 uA is part of the pump's load, inside the
storage term. Parameters at tt: C = 7.99 pF a stage, alpha = 0.0082, beta = 0.026, alpha_g =
0.027, beta_g = 0.066 (S1 to S4) and 0.43 (S5), V_B = 2.56 V at BST, V_m = 0.16 V and R_sw =
-1.33 kOhm (eq. 1's offset and slope, fitted through 3.0 and 4.0 V; design notes, note 26;
+0.15 kOhm at ss_cold, -1.56 kOhm at ff_hot).

![Model: efficiency and supply current against load](img/model_load.png)

Against load the supply current is nearly a straight line: every term that the pump's rate
sets grows with the load, and only the fixed currents (some 9 uA) do not, so efficiency falls
at light load (model: 22.6 % at 5 uA at tt). At ss_cold the pump reaches 95.5 uA at
3.0 V, so that curve ends at 90 uA.

![Model: efficiency against supply](img/model_supply.png)

The supply curves move each corner's fit along VDD by a first-order law (boost rail, own
charges and fixed currents in proportion to VDD; capacitances, ratios, V_m and R_sw as
fitted): the transistors' speed is not in it.

Held against the transistors at tt (doc/curves_check.md, generated by tools/curves_check.py,
`make curves-check`; run: `signoff sim signoff/curves/gaterail.toml` of the model bench at tt
and of the regulation bench at 20 uA, 80 uA and 1.08 V, tree of c399e4d; macro, core
extracted). The model's figures are those of the tt curves above, from that run's own fit at
tt, which gave the figures of CI 520156e at tt; that tree is before clkgen's gap and guard
were shortened (design notes, note 36) and the check was not run again; the macro's are the whole macro in regulation, code 8, 200 pF. Model / macro:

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

The curves were made by `python3 tools/model_curves.py --run "CI 2fc6409" tt=DIR
ss_cold=DIR ff_hot=DIR` from the CI run's model folders (spec/model/CORNER/model_params.json).

## Not met

From signoff/pending and CI 23ad7c6:
- Device stress, 1.45 V for lv devices (the architecture, section Budgets): not met at the
  inner nodes of clkgen's NAND4 stacks, which no bench reads (section Electrical
  characteristics, note 2; signoff/pending, lv_stress_clkgen_nand4).
- The trim bench's count runs take the controller's event view, whose count run at tt, 1.2 V,
  27 C read 1.72 mV above the transistor view's (design notes, note 50), over the 1 mV that
  the architecture allows a lever; cause not found (signoff/pending, lever_trim_event_view).
- Ripple stretch goal, 60 mV: not met at any corner: 63.7 mV (tt), 68.1 mV (ss_cold),
  64.7 mV (ff_hot) in CI 23ad7c6. The binding 120 mV row is met. Three attempts (design
  notes, note 29): with the storage caps at 0.7 C the schematic core gave 51.1 / 48.6 /
  52.8 mV at some 2 points of efficiency; not taken.
- Simulation cost (design review DR16 to DR18): 29,645 s of transient analysis against
  12,000 s, 67 minutes of queue against 30, in CI c4c2486 (the decks of CI 23ad7c6; 70.7
  minutes from clone to exit on eight cores); CI 23ad7c6 on the slower machine of design
  notes, notes 48 to 51: 52,343 s, 116 minutes of queue, 122.5 minutes from clone to exit,
  over CI's 120 (CI 2fc6409 on an earlier machine: 14,671 s and 42 minutes; README, section
  Simulation speed).
  Gear integration in place of trapezoidal (note 45), the controller's and the power-on
  reset's devices (note 43) and the short bench made each CI dearer; the controller's event
  view in XSPICE's own digital models (note 50) halves the runs that take it.
- Not built yet (signoff/pending): FB's step at codes 0 and 15 (the row reads code 8; code
  15 at ss_cold read -5.5 % in design notes, note 7); design review DR19 and DR20.
- The compact model's ripple runs below the transistors' at ss_cold (section Compact model),
  and its switch resistance fits negative at tt and ff_hot; no row holds either.
- The power-up runs with EN tied high (section Power-up, doc/powerup.md) are on earlier
  trees than CI 23ad7c6's, and the macro decks' stops on "timestep too small" at the pins
  and at the power-on reset's PNP (notes 45 and 48) have no known cause; with the controller
  as transistors the short bench at tt still stops so, and it takes the event view (section
  Output short); the trim bench's fallback reruns such a run, no other bench does.

## Appendix: corner summary of CI 23ad7c6

Written by `python3 tools/datasheet_plots.py --values build/signoff/gaterail/spec/values.csv
--run "CI 23ad7c6"` (with --trim for the trim table above) on that run's folder
(least, typical and greatest of each row over its corners, points and samples; the value
"schematic" in values.csv is signoff's label for the macro benches, see Runs). The open_loop
row's two figures are mean - 3 sigma and mean + 3 sigma. The rows regulation_lv_stress and
short_lv_stress read the listed nodes only (section Electrical characteristics, note 2).

| row | min (where) | typ (tt) | max (where) | unit | figures |
|---|---|---|---|---|---|
| function_tt | 2.999 (tt) | 2.999 | 2.999 (tt) | V | 1 |
| function | 2.999 (tt) | 2.999 | 3.005 (ff_hot) | V | 3 |
| vout_trimmed | 2.992 (ff_hot temp=0 vdd=1.08) | - | 3.013 (ss_cold temp=0 vdd=1.32) | V | 12 |
| trim_mismatch | -0.5643 (tt sample 8) | - | 0.5013 (tt sample 7) | % | 8 |
| open_loop | 0.9211 (ss_cold, 3sigma of 16 samples) | - | 0.9336 (ss_cold, 3sigma of 16 samples) | V | 2 |
| startup | 6.815 (ss_cold) | - | 6.815 (ss_cold) | us | 1 |
| ripple | 0.06365 (tt) | 0.06365 | 0.06814 (ss_cold) | V | 3 |
| ripple_stretch | 0.06365 (tt) | 0.06365 | 0.06814 (ss_cold) | V | 3 |
| efficiency | 33.03 (ff_hot) | 37.71 | 41.95 (ss_cold) | % | 3 |
| efficiency_stretch | 37.71 (tt) | 37.71 | 37.71 (tt) | % | 1 |
| supply_current | 0.3321 (tt) | 0.3321 | 0.3321 (tt) | mA | 1 |
| model_agreement | 0.01432 (ss_cold) | 0.09179 | 0.09179 (tt) | pp | 3 |
| logic_bench | 0 (tt) | 0 | 0 (tt) |  | 1 |
| logic_reset | 0 (tt) | 0 | 0 (tt) |  | 1 |
| logic_setup_slack | 38.85 (tt) | 38.85 | 38.85 (tt) | ns | 1 |
| logic_hold_slack | 0.1049 (tt) | 0.1049 | 0.1049 (tt) | ns | 1 |
| logic_route | 0 (tt) | 0 | 0 (tt) |  | 1 |
| startup_hv_stress | 2.204 (ss_cold) | - | 2.204 (ss_cold) | V | 1 |
| startup_cut_hv_stress | 2.594 (tt) | 2.594 | 3.072 (ff_hot) | V | 2 |
| startup_cut_peak_lead | 2.217 (tt) | 2.217 | 2.219 (ff_hot) | us | 2 |
| startup_cut_boost_rail | 2.225 (tt) | 2.225 | 2.414 (ff_hot) | V | 2 |
| startup_cut_vout | 1.581 (tt) | 1.581 | 1.811 (ff_hot) | V | 2 |
| regulation_hv_stress | 2.105 (ss_cold) | 2.333 | 2.552 (ff_hot) | V | 3 |
| regulation_lv_stress | 1.211 (ss_cold) | 1.304 | 1.395 (ff_hot) | V | 3 |
| short_hv_stress | 2.893 (ss_cold) | 3.088 | 3.222 (ff_hot) | V | 3 |
| short_lv_stress | 1.215 (ss_cold) | 1.33 | 1.406 (ff_hot) | V | 3 |
| short_recovered | 1 (tt) | 1 | 1 (tt) |  | 3 |
| short_recovery_time | 4.679 (ff_hot) | 5.229 | 6.779 (ss_cold) | us | 3 |
| s1_conduction_vgs | 1.721 (ss_cold) | 1.928 | 1.928 (tt) | V | 2 |
| clkgen_spacing | 1.648 (ff_hot) | 2.111 | 3.317 (ss_cold) | ns | 3 |
| clkgen_window | 12.59 (ss_cold) | 17.76 | 19.6 (ff_hot) | ns | 3 |
| clkgen_park | 1 (tt) | 1 | 1 (tt) |  | 3 |
| comparator_correct | 1 (tt) | 1 | 1 (tt) |  | 3 |
| comparator_decision | 2.506 (tt) | 2.506 | 3.427 (ff_hot) | ns | 3 |
| comparator_kickback | 0.0006693 (tt) | 0.0006693 | 0.01481 (ff_hot) | mV | 3 |
| divider_ratio | 0.001782 (tt) | 0.001782 | 0.00574 (ff_hot) | % | 3 |
| divider_monotonic | 1 (tt) | 1 | 1 (tt) |  | 3 |
| divider_step | -0.5925 (ss_cold) | 0.4116 | 0.4116 (tt) | % | 3 |
| regulation_in_loop | 1 (tt) | 1 | 1 (tt) |  | 3 |
| boost_rail | 1.955 (ss_cold) | 2.169 | 2.357 (ff_hot) | V | 3 |
| switch_vgs_s1 | 1.721 (ss_cold) | - | 1.721 (ss_cold) | V | 1 |
| switch_vgs_s2 | 1.567 (ss_cold) | - | 1.567 (ss_cold) | V | 1 |
| switch_vgs_s3 | 1.574 (ss_cold) | - | 1.574 (ss_cold) | V | 1 |
| switch_vgs_s4 | 1.569 (ss_cold) | - | 1.569 (ss_cold) | V | 1 |
| switch_vgs_s5 | 1.677 (ss_cold) | - | 1.677 (ss_cold) | V | 1 |
| por_release | 0.7534 (ff_hot) | 0.8666 | 0.9098 (ss_cold) | V | 3 |
| por_logic | 1 (tt) | 1 | 1 (tt) |  | 3 |
| por_ramps | 1 (tt) | 1 | 1 (tt) |  | 3 |
| por_rearm | 1 (tt) | 1 | 1 (tt) |  | 3 |
| por_operating_point | 1 (tt) | 1 | 1 (tt) |  | 3 |
| por_hysteresis | 43.08 (ss_cold) | 44.73 | 57.24 (ff_hot) | mV | 3 |
| por_delay | 1.051 (ff_hot) | 1.719 | 2.474 (ss_cold) | us | 3 |
| por_current | 560.2 (ss_cold) | 650.5 | 749.2 (ff_hot) | nA | 3 |
