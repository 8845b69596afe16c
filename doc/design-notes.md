# Design notes

Each design failure met while building gaterail: what failed, its cause, and the fix. Figures
name the run that made them; each says whether it is schematic or extracted.

## Pump switch

### 1. The switch gate did not land: |Vgs| of 0.95 V and 2.4 V open-loop at tt
- Seen: first cut (transfer switch 30 um, gate-boost PMOS MB 2 um, boost cap 0.6 pF), pump core
  alone with bench clocks and a 2 ns phase gap, 10 pF and 50 uA at tt: VOUT settled at 2.4 V and
  every switch conducted with |Vgs| of about 0.95 V.
- Cause: between the fall of OUT and the rise of IN (the phase gap) MB must pull the gate node
  (boost cap plus switch gate, about 0.7 pF) down by about a volt. A 2 um hv PMOS with its body on
  the still-high well delivers some 20 uA there, so the gate stayed 0.5 V above its landing point
  and the boost started from too high.
- Fix: MB 20 um. The gap that clkgen makes (3.0 ns at tt, 2.3 ns at ff_hot) is enough for it.

### 2. The well floated during conduction
- Seen: same bench; the switches' wells stayed near the last OUT high during conduction.
- Cause: a cross-coupled pair with MW1's gate on OUT only conducts when IN - OUT exceeds |Vth|.
  In conduction IN - OUT is the stage's step, 0.3 to 0.7 V, so neither device was on, the well
  was left about 0.8 V above the source and the switch ran with that body effect.
- Fix: MW1's gate is the boosted switch gate G, which sits k VDD below the landing point through
  the window, so MW1 ties the well to IN while the switch conducts. Before the boost MW1 lets the
  well fall only to G + |Vth|, which is above OUT, so no p+ junction is forward biased.

### 3. The unboosted soft start moves no charge (second review, case 1)
- Seen: pump core with bench clocks at tt, 200 pF and 50 uA from 0 V, BST1 and BST2 held high
  for the first 3.2 us (64 cycles): VOUT went to -0.70 V under the load, then rose only once the
  boost began. A diode-connected hv NMOS from VDD to N1, tried as a precharge path, did not help.
- Cause: unboosted, S1's gate lands at max(N1 low, |Vth|) and its source is VDD, so |Vgs| stays
  below VDD - |Vth| = 0.55 V; S2 to S5 land at IN low + |Vth| and their source rises by VDD, so
  |Vgs| stays below VDD - |Vth| as well. At VDD < 2 |Vth| no switch turns on.
- Fix: the boost is enabled with the clock gate (BOOSTEN = EN_sync). The stress the soft start was
  meant to prevent was measured instead: boosting from VOUT = 0 V (pump core, bench clocks,
  200 pF, 50 uA, 10 us) the worst hv |Vgs|, |Vgd| and |Vds| were 1.99 V at tt, 2.18 V at ff_hot
  and 1.67 V at ss_cold, against the 3.3 V rating. The startup bench prints the worst hv device
  voltage of the whole macro and holds it to 3.3 V at tt, ss_cold and ff_hot.

### 4. Open-loop output at ss_cold far below 3.1 V (unmet, pending)
- Seen: pump core with bench clocks at clkgen's timing, 10 pF and 50 uA: 3.52 V at tt, 4.29 V at
  ff_hot, 1.48 V at ss_cold (pump bench). |Vgs| in the conduction windows is 1.0 to 1.3 V at tt
  and 1.03 to 1.15 V at ss_cold, where the hv PMOS threshold is about 0.95 V.
- Cause: the gate lands at max(OUT low, CTL low + |Vth|). With CTL = IN for S2 to S5 and the
  stage's step below |Vth| at ss_cold, the landing is IN low + |Vth| (about 0.2 V above OUT low),
  and the boost adds only k VDD = 0.9 V on top: |Vgs| = VDD + dV - |Vth| + k VDD is about 1.3 V
  at the start of the window and 1.05 V in its middle. At 0 C the ss hv PMOS carries 3 to 5 uA/um
  there, in saturation, so each 40 um switch moves its 2.6 pC per cycle only with a large drop,
  and the stages collapse toward a low state.
- Attempts recorded (pump core, bench clocks, ss_cold, 10 pF, 50 uA, 2 us from 0 V):
  1. switch 30/40/60 um, MB 10 to 40 um, boost cap 0.6 to 1.35 pF, gap 3 to 7 ns: 1.47 to 2.35 V.
  2. phase gap 3.0, 4.5 and 6.0 ns with clkgen's edges: 1.48, 1.47, 1.39 V.
  Neither moves the landing limit. What would: a CTL that swings below IN low during the gap
  (a level-shifted copy of IN per switch), or a boost swing above VDD; both are circuit work for
  the next round, and a third recorded attempt.

## Controller

### 5. The controller made the macro too slow to simulate
- Seen: the first controller (a 6-bit soft-start counter, flip-flops with enable muxes for the
  trim: 39 cells, 658 transistors) ran at 5 to 6.5 s a clock cycle alone at tt; the whole macro
  at 11 to 18 s a cycle (10-cycle runs).
- Cause: every PSP device is evaluated at every time point whatever its activity (7 us a device
  and iteration here); the controller was 80 % of the macro's devices.
- Fix: no counter (see note 3), the trim held in four of the kit's latches, three flip-flops in
  all: 12 cells, 208 transistors. The whole macro then ran its 40-cycle regulation
  bench at tt in 247 s (6.2 s a cycle, with three other simulations on the machine), still
  above the 1 s a cycle of design review DR4: about 420 PSP devices at some 300 time points
  a cycle. What would reach 1 s: fewer clkgen devices (102) and a lighter comparator; the
  controller is already at its least.

### 42. The event view lost READY's fall at the fast corner
- Seen (this round): with the power-on reset input added, the ngspice deck of
  tests/test_ctrl_ev.py with POR_N falling at 460 ns and READY high: BOOSTEN fell, READY
  stayed at VDD to the end of the run, and the view's digital READY (eprint) never changed;
  the same with EN falling in place of POR_N. Icarus alone, on the same wrapper and
  netlist, cleared both. The view on the tree of cbdc43e (before the change), the same deck
  with EN falling at 460 ns: READY fell at 1.08 and 1.2 V and stayed high at 1.32 V.
- Cause: READY and BOOSTEN fall on the same reset edge through delays 5 to 12 ps apart
  (the Liberty's RESET_B->Q fall into their loads: 8 ps at the fast corner before the
  change, 8 ps at typical after it, BOOSTEN's load having dropped from 10 to 8 fF; 13 ps at
  typical before it, which passed). When an output changes, d_cosim cuts ngspice's step to
  a third of its delay (10 ps) after the change and passes it at the next call; a second
  change within that margin, in a later Icarus time step, is taken on output values that
  do not yet hold the first, and the first is lost. The mechanism is read from ngspice's
  d_cosim source (cfunc.mod, accept_output and output), not traced in a debugger.
- Fix: READY's fall takes BOOSTEN's delay (rtl/gaterail_ctrl_cosim.sv), so both change in
  one Icarus time step and leave in one call; READY's own figure is 5 to 12 ps shorter, and
  no bench times READY to that. tests/cases/ctrl_ev_tb.sv checks that they fall at the same
  instant after POR_N falls, tests/test_ctrl_ev.py that READY is low after it at 1.08, 1.2
  and 1.32 V. The other outputs that change on one cause are 50 ps or more apart (T, when
  a reset opens the latches on a new code, against READY and BOOSTEN).

## Comparator

### 8. A plain StrongARM on FB and VREF decided wrongly
- Seen: comparator bench at tt: about 20 mV of residue at the next decision and 30 mV of
  differential error during it; wrong decisions at 10 mV.
- Cause: the latch's input pair draws about 10 fC of common-mode charge at each edge, and its two
  sources are far from equal (FB about 200 kOhm with 0.3 pF, VREF 10 kOhm with 2 pF).
- Fix: a static NMOS preamp (about 3.3 uA, gain about 4) ahead of the latch. A sampled front end
  (switches and 96 fF hold caps) was tried first and dropped: its floating gates were kicked by
  about 110 mV.

### 9. Decisions alternated at +-0.5 mV at ff_hot
- Cause: the SR latch driven straight from the latch outputs loads them unequally, by its state.
- Fix: two inverters a side between the StrongARM and the SR latch.

### 10. FB spiked by 10 mV at each clock edge
- Cause: the latch pair's charge reached FB through the preamp pair's Cgd.
- Fix in this version: cascodes on the preamp pair and MOS charge cancellers on its outputs.
  Kickback residue at the next decision is below 0.02 mV at the three corners (comparator bench).
  A later version without cascodes, a larger load drop and a weak tail gave an offset sigma of
  2.2 mV (16 mismatch samples at tt) against about 3.6 mV here; it met its block rows at the three
  corners but has not been simulated in the macro yet.

## Benches

### 6. The regulation bench reported a slow-cold output that was only the decap's droop
- Seen: the first regulation bench at ss_cold printed vout_mean 2.82 V, ripple_pp 0.16 V and an
  efficiency of 52 %, inside the function row's reach.
- Cause: the bench starts from nodes precharged at 3.0 V; at ss_cold the pump cannot hold that
  (open loop 1.30 V), so over the window the 200 pF decap only discharged into the load, and
  the figures described that droop, not regulation (its stored energy counted as output power).
- Fix: the bench prints regulating (1 when the comparator skipped a cycle in the last 10 of the
  window) and prints vout_mean, ripple_pp, efficiency and idd only when regulating; at ss_cold
  those rows now read "not measured" and stand in signoff/pending. Row regulation_in_loop holds
  regulating at every corner.

## Divider

### 7. FB lags VOUT at ss_cold
- Seen: divider bench, code 8, a 50 mV step of VOUT: FB's step one half period later is 0.5 %
  short at tt, 0.06 % over at ff_hot and 34 % short at ss_cold.
- Cause: FB carries the comparator's preamp gates (about 80 fF) and reaches its tap through four
  transmission gates. At the 0.6 V taps at ss_cold the NMOS is off (0.95 MOhm at 1 um, DC run
  of one device) and the PMOS alone conducts, 48 kOhm at 1 um with its well on VDD (body
  effect). The taps below tap 0 had no feed-forward of their own, and the tree's own
  capacitance (15 mux nodes and FB) shortened the capacitive ratio more than the 6 % that
  C_bot was cut by.
- Tried (divider bench, code 8, ss_cold unless named): 4 um gates everywhere, wells on VDD:
  -14 % (tt -8 %, the junctions load the taps); wells on VDD, 1/2/4/8 um by level: -8.6 %;
  2 um everywhere: -3.9 %; wells on the mux outputs, 0.5 / 1 / 2 um: -7.4 / -3.4 / -2.2 %
  (C_bot as before); feed-forward on tap 8: code 0 at -11 % (the top section's own RC delays
  its current); on tap 4: code 0 at -4.3 %; on tap 3: code 0 at -2.8 %; on tap 0 with the
  new tree: code 15 at -5.1 % (the tap's resistance into the tree).
- Fix (tools/gen_divider.py): each mux's PMOS pair in its own n-well tied to the mux output
  (19 kOhm at 1 um), PMOS 2 um (about 9 kOhm a gate), NMOS 0.3 um (it carries FB only below
  about 0.45 V, in start-up); the feed-forward caps on tap 2, which balances the lags of the
  taps above and below it; C_bot the ideal ratio less the 0.54 pF that the taps carry. Divider
  bench (`signoff sim`, schematic divider, this round, with the string of note 24): step_err +0.41 % (tt),
  -0.59 % (ss_cold), +0.31 % (ff_hot); -0.20, +0.38, +0.23 % at the crossings x_ss_cold_bcs,
  x_ff_hot_low, x_ff_hot_wcs. The row is taken at code 8; at codes 0 and 15 with VOUT set
  for FB = 0.6 V (own copies of the deck, ss_cold) FB's step reads -0.9 % and -5.5 %: the
  lowest taps still lag through their section's resistance into the tree.

### 24. The divider's ratio drifted 0.10 % at fast, hot, wcs passives
- Seen: after note 7's fix, divider_ratio at the crossing x_ff_hot_wcs read 0.1016 % against
  0.1 % (codes from -0.102 % to +0.021 %; 0.084 % before, when the old wells on VDD leaked
  into the taps and offset it).
- Cause: a fit of the kit's rppd over 24 sizes at five corners and temperatures (own DC
  decks, this round) gives R = RSH l / (w + 0.012 um) + 70 Ohm um / w within 0.0014 %; the
  head term has its own temperature term and hardly follows the corner, so a resistor's drift
  depends on its head share. The short tap segments (0.5 x 5 to 7 um) carried about 5.5 % of
  head against 0.13 % in the 220 um units.
- Tried: every rppd of the string at the same l w / (w + 0.012 um), about 19.94 um, so
  that every head is the same share of its body: 0.0045 % at x_ff_hot_wcs, but 125 rppd
  against 25, and the regulation bench at tt took 13 % more transient time (226 s against
  201 s for 0.6 us, own copies of the deck, this round).
- Fix: the drift at a tap follows the head share of the string below it against that of the
  whole string. Long units as before (2 below tap 15, 0.5 x 217 um, head 0.13 %; 11 above
  tap 0, 0.5 x 166.8 um, 0.17 %, which puts the whole string's share between the ends'), tap
  segments at K = 30 um (2.16 to 3.07 um wide, 30.1 um long, head 0.90 %): 28 rppd. K = 40
  um put 225 fF on the taps against 135 fF and FB's step at code 15 (ss_cold) at -7.4 %
  against -5.5 %. Divider bench (`signoff sim`, schematic divider, this round): divider_ratio 0.0018 % (tt),
  0.0051 % (ss_cold), 0.0057 % (ff_hot), 0.0101 / 0.0078 / 0.0182 % at x_ss_cold_bcs /
  x_ff_hot_low / x_ff_hot_wcs; idiv 2.50 uA at tt.

## Gate drive above VDD (the boost rail)

### 11. Open-loop output at ss_cold: the third attempt, a boost swing of about 2 VDD
- Seen: note 4 (open loop 1.30 to 1.48 V at ss_cold with BST swinging 0 to VDD).
- Cause: the boost adds only k VDD to a gate that lands at IN low + |Vth|.
- Fix: BST1 and BST2 swing from VSS to the boost rail VB (boost block: a cross-coupled hv
  doubler, its precharge, level shifters and hv drivers on VB); the switches were made
  narrower (24 um, S5 32 um with its own boost ratio of about 0.6). Pump bench with BST at
  1.76 VDD (1.90 V at ss_cold): open loop 3.72 V at ss_cold, 4.14 V at tt, 4.47 V at ff_hot on
  the schematic, |Vgs| in the windows 1.51 to 1.68 V at ss_cold; the drawn core gave 3.748 V at
  ss_cold (`signoff run signoff/pump_core.toml`, extracted).

### 12. The pump bench stopped at 2 ps at ff_hot
- Seen: pump bench with the new sizes and BST at 1.76 VDD, ff_hot, `.tran 0.2n ... uic`:
  "timestep too small" at node n1 at 2 ps; the old sizes, or the old swing, ran.
- Cause: the uic start (every node at 0 V while the sources start at their levels) with a
  0.2 ns first step; a ramped VDD, reltol = 1e-4 and method = trap did not help.
- Fix: `.tran 1n`: ngspice's own first step; vout_ol at tt moved by 1.2 mV (4.1427 to 4.1439 V).

### 13. The doubler clocked by BL1 stalled
- Seen: clkgen bench with the boost block (tt): after BOOSTEN rose the rail fell from 1.2 V to
  0.8 V, BST2 no longer followed BL2 and PHI2 stayed low.
- Cause: BL1 moves only when the four-phase sequence runs, and the sequence waits for the BST
  senses, which need VB: with VB below VDD the level shifters no longer lift BST, the senses
  stay low, PHI never falls and BL1 never moves again.
- Fix: the doubler runs on the gated clock CLKG (boost port CK), whatever the sequence does.

### 14. The rail stayed near VDD under the clkgen bench's boost-cap load
- Seen: clkgen bench (tt), boost caps with their top plates on a DC source: VB 1.2 to 1.3 V;
  the flying caps' low plates sat at 0.6 V.
- Cause: each BST edge then draws Cb VB, not Cb (1 - k) VB as in the pump, and the
  cross-coupled NMOS refill, whose overdrive is VB - VDD - Vthn, settles in a low state.
- Tried: hv PMOS refill and transfer gated 0..VB by a level-shifted CK: VB 1.33 to 1.43 V at
  ss_cold and 1.83 to 1.96 V at tt with the pump's load (worse: the level shifter's delay at
  VB near VDD overlaps refill and transfer). Dropped.
- Fix: the bench's boost caps sit in series with their gates' load (Cb (1 - k) / k), as in the
  pump; the cross-coupled NMOS doubler kept, refill 30 um.

### 15. The rail's minimum at ss_cold below 1.9 V
- Seen: boost bench, ss_cold: 1.854 V with 3.0 pF flying caps; 1.877 V with 3.75 pF on the
  extracted core (its wiring adds BST load).
- Fix: 4.7 pF flying caps (56 um): 1.94 V at ss_cold, 2.15 V at tt, 2.33 V at ff_hot (boost
  bench on the extracted core). The precharge PMOS went from 4 to 20 um: 4 um left VB at
  0.51 V after 100 ns at ss_cold.
- Seen again at the crossing x_ss_cold_bcs (slow transistors, 1.08 V, 0 C, bcs passives,
  extracted core, `make crossings`, this round): 1.895 V.
- Fix: 5.8 pF flying caps (62 um). Boost bench (`signoff sim`, extracted pump core as its
  load, this round): 1.960 V at
  ss_cold, 2.173 V at tt, 2.358 V at ff_hot, 1.940 V at x_ss_cold_bcs.

### 16. The conduction window at ss_cold was short of 12 ns
- Seen: clkgen bench with the boost block: windows 7.7 ns at ss_cold with clkgen's first-cut
  BST-to-PHI delay (rppd 192 um after the sense).
- Cause: the hv path (level shifter, driver, far-end sense, shift down) adds about 3 to 4 ns
  at ss_cold to each half period's sequence.
- Attempts recorded (clkgen bench, ss_cold): (1) delay Dd 96 um: 10.4 ns; (2) Dd 40 um, guard
  Dg 100 um, sense NMOS 0.5/0.5 um (it tripped at 0.99 VB and late with 0.3/2 um): 11.6 ns,
  spacings 3.9 ns at ss_cold and 1.64 ns at ff_hot. The pump still moves its charge (open loop
  3.7 V at ss_cold with clkgen's timing, boost test bench); faster level shifters are what is
  left.
- Seen after the macro configuration took the extracted core and the flying caps went to
  5.8 pF (note 15): 12.15 ns at ss_cold (clkgen bench, `signoff sim`, this round), against
  11.95 ns in the clean-clone CI run of d8a5bf0 (schematic core, 4.7 pF). No change was made
  to clkgen for it; the margin is 0.15 ns, and faster level shifters remain the way to more.

## Benches

### 17. klu and loose tolerances stopped the macro benches
- Seen: with `.option klu` the regulation bench at tt stopped on "timestep too small" at
  2.90 us (node vref) and the 28 us startup run at 11.18 us; with abstol 0.1 nA and chgtol
  0.1 pC the regulation run stopped the same way.
- Fix: the default solver; the step is capped at 0.5 ns (half a clock edge), not 0.2 ns.
- Seen again once the boost block was in: with the default reltol (1e-3) the startup bench
  stopped at all three corners (tt 0.36 us at node ck, ss_cold 1.36 us and ff_hot 2.33 us at
  node vref) and headroom at ss_cold at 0.99 us, even with 50 fF of pin wiring on the
  resistor-fed inputs (kept in the fixture); the regulation bench ran at tt and ff_hot.
- Fix: reltol = 1e-4 in the startup, headroom and regulation decks (the kit's known remedy
  for "timestep too small"), which costs time a cycle: at the default the regulation bench's
  operating point (precharge held) failed at ss_cold. The trim runs first took the
  regulation deck without that line and retried at 1e-4 after a time-step stop (about half
  the time points a cycle at the default: 224 against 497, regulation at tt); they now take
  it as it is (note 23).

### 20. A looser truncation-error test stopped the regulation bench
- Seen: to win back the time points that reltol = 1e-4 costs (497 a cycle against 224 at the
  default, regulation at tt), the regulation deck ran with reltol = 1e-4 and trtol = 70
  (Newton's test kept tight, the truncation-error test as loose as the default's); at tt it
  stopped on "timestep too small" at 1.26 us, node vref (`signoff sim` of a copy of the deck,
  this round).
- Probable cause (not shown): the looser truncation test lets the step grow into the clock
  edges, where Newton then fails; the node named is where it gave up.
- Kept: reltol = 1e-4 with the default trtol in the regulation, headroom and startup decks.
  The startup bench now ends 3 us after the loop first skips a cycle (note in the README,
  section Simulation speed), which is where its time went.

### 21. The lv stress counted the SU lines, which no lv device touches
- Seen: regulation_lv_stress unmet at ff_hot, 1.51 V against 1.45 V (regulation bench,
  schematic core, clean-clone CI run of 3cede9b); the figure was put down to the PHI lines.
  A run printing each lv node's extremes (regulation bench at ff_hot with the extracted core,
  a copy of the deck, this round) showed PHI1 and PHI2 within 1.335 V and -0.026 V, and SU1
  and SU2 at up to 1.495 V and down to -0.184 V: the senses' hv inverters on VDD couple
  their gates' 0..VB swing into their drains.
- Cause: the measure listed SU1 and SU2 as lv nodes. They join only those hv drains and the
  poly resistor of clkgen's guard delay; the lv gates sit behind 20 kOhm at RD1 and RD2.
- Fix: the measure reads RD1 and RD2 in place of SU1 and SU2 (benches/lv_stress.inc and
  its known-answer case). Regulation at ff_hot, schematic core: lv_vmax 1.398 V
  (`signoff sim signoff/gaterail.toml regulation --corner ff_hot`, this round).

### 52. The lv stress leaves out clkgen's NAND4 inner nodes, where an off NMOS exceeds 1.45 V
- Seen: in runs of the whole macro with the extracted core outside CI (not repeated on this
  tree, and no bench of the project reads the node), the top NMOS of a NAND4 in clkgen (XB1N1
  or XB2N1) held more than 1.45 V from drain to source in regulation at 1.32 V (every process
  at 0 C, tt and ss at 100 C) and at tt as EN fell; at the three corners it stayed within
  1.45 V, above the rows regulation_lv_stress and short_lv_stress.
- Cause: in nb1 = NAND4(x1, hi1, en1, BOOSTEN), and side 2's, the node between the top NMOS
  (gate x) and the next (gate hi), b1s1 or b2s1, floats while both gates are low; when hi
  falls its gate-source charge pulls the node below VSS and leakage brings it back only over
  microseconds, so the off top NMOS carries VDD plus that. The lv stress measure
  (benches/lv_stress.inc) reads a list of nodes and took every other lv node as lying between
  the rails, so it did not see this.
- Fix: none yet. The measure's comment, the datasheet (section Electrical characteristics,
  note 2) and the README say what the lv figures read and where they exceed 1.45 V; the
  circuit and the measure are not changed (signoff/pending, lv_stress_clkgen_nand4).

### 22. The uic start at ff_hot stopped at 5 ps
- Seen: the startup and headroom benches at ff_hot (every node at 0 V, VDD at 1.32 V from
  the first instant) stopped on "timestep too small" at 5 ps, node xdut.xbst.fa (the
  doubler's flying-cap top plate), this round; the same deck with 1 ns or 2 ns as the print
  step stopped the same way.
- Probable cause (not shown): ngspice's first time step follows the print step, and one
  from 0.5 ns is too coarse for the doubler's caps charging from 0 V.
- Fix: the print step is 0.1 ns (the step cap stays 0.5 ns); the first 50 ns then ran at tt,
  ss_cold and ff_hot.

### 23. Two trim runs gave no figure
- Seen (clean-clone CI run of d8a5bf0, schematic core): trim_mismatch's sample 5 at tt: the
  untrimmed run stopped on "timestep too small" at the default tolerance, and its retry at
  reltol = 1e-4 at 2.58 us, node vref. vout_trimmed at ss_cold, 1.32 V, 0 C: the trimmed
  run's operating point (precharge held) failed at both tolerances. At 10 of the other 18
  points and samples one run or both needed the retry, and passed with it.
- Cause of the operating point: as in note 19. With `.option noopiter` a copy of that CI
  run's trimmed deck (schematic core, this round) got past it; at the default tolerance it then stopped at
  1.63 us (node vref), and at 1e-4 it ran: vout_mean 3.0148 V. A copy of sample 5's
  untrimmed deck with noopiter ran at the default tolerance (2.9939 V).
- Seen with the extracted core (`signoff sim signoff/gaterail.toml trim --corner tt`, this
  round, runs at the default tolerance first): the untrimmed run at the default stopped at
  the four tt points (2.756 us, node vref) and at five of the eight samples; in eight of the
  twelve commands both runs ran twice. Sample 5 read 0.157 %.
- Fix: noopiter (note 19), and the trim runs take the regulation deck's own reltol = 1e-4
  from the start (tools/trim_bench.py): a run that stops at the default costs its part-run
  on top of the full one.
- Seen then (clean-clone CI run of 9c5b1ee, stopped after 29 minutes for this): the trimmed
  run at tt, 1.32 V, 0 C stopped at 1e-4 too (2.750 us, node xdut.xctl.hold_n, at a falling
  CLK edge); the eight other points that had finished gave figures.
- Fix: a run that stops on its time step is run once more with trapezoidal integration in
  place of gear (note 25: the same figures within 0.12 points of efficiency), said as
  retries in the bench's output. That run's deck with trap (this round): vout_mean
  3.0066 V, ripple_pp 79.2 mV, 345 time points a cycle. Why node vref stops the step at the default
  tolerance (it carries the VREF filter's 2 pF cap_cmim, whose model puts 55 mOhm in series)
  is not found.

### 25. The macro costs 6 to 10 s a clock cycle (DR16, unmet)
- Seen: regulation bench, 60 cycles, schematic core, own copies of the deck (this round, with
  about seven other runs on the machine): 7.7 s a cycle at tt (486 accepted and 182 rejected
  time points, 2446 Newton iterations a cycle), 10.2 s at ss_cold, 6.9 s at ff_hot.
- Where the time goes (tt, 1 us, ngspice's rusage and perf): device load 89 % of the
  transient time (the PSP model's evaluation 56 %, its pow/log/exp 14 %), factor and solve
  8 %; about 3 ms an iteration, 7 us a PSP instance (about 485 of them, 208 in the
  controller's cells); a pumping cycle takes 786 time points, most of them in the two 10 ns
  clkgen and boost sequences (steps of 3 to 30 ps, 30 to 50 points an edge), a skipped cycle
  242. At 3 ms an iteration, 2 s a cycle allows some 650 iterations; the default tolerance
  needed 1246 and is not robust.
- Tried (same decks): itl4 = 20 and maxord 3 or 4: no change (every rejected step is a
  truncation-error rejection; the order never passes 2); chgtol 1e-12: stopped at 0.31 us;
  the default reltol: stopped at 2.08 us (node vref); step cap 2 ns: -4 % and efficiency
  +0.17 points; trtol 20: ran at tt and ss_cold, stopped at ff_hot (0.43 us, node vref);
  trtol 50 with a 2 ns cap: 4.2 s a cycle, efficiency +0.66 points. Trapezoidal integration
  (`.option method=trap` after the header's gear): 1921 iterations a cycle at tt (-21 %),
  6.0 s a cycle; vout_mean within 0.03 mV, ripple_pp within 0.1 %, efficiency within 0.12
  points of the base at tt and ff_hot, and at ss_cold within 0.11 mV / 0.09 % / 0.07 points
  of a run at a tighter truncation tolerance (trtol 3.5), which also showed the base's
  ss_cold ripple unconverged (77.3 mV against 73.9 mV); startup's first 3 us at tt: -25 %
  iterations, the same overshoot and hv figures.
- Kept: gear. Trapezoidal integration ran on the schematic core only, regulation at three
  corners and startup's first 3 us at tt; it is not yet run with the extracted core, nor
  the trim, headroom and startup benches at every corner, so it is not taken in this round.

## Compact model

### 26. Eq. 1 through the drawn core: a slope below N / (f C) and a sawtooth on 10 pF
- Seen (`python3 tools/model_bench.py` by hand on the working tree before f122c7a, with the
  headers and cells of CI ff739db, extracted core): with VOUT
  held at 3.0 V and 4.0 V the core (with clkgen and boost, every cycle pumping) delivered
  116.1 and 72.7 uA at tt: 23.1 kOhm between the two points against eq. 1's
  N / (f C (1 + beta)) = 24.4 kOhm with C = 7.99 pF and beta = 0.025, so a switch
  resistance fitted through them came out at -1.35 kOhm (tt) and -1.59 kOhm (ff_hot),
  +0.41 kOhm at ss_cold; the first fit refused a negative value and stopped at tt and
  ff_hot. Then the open-loop output of eq. 1 stood 0.11 to 0.13 V above the transistors'
  (4.437 against 4.326 V at tt, 3.978 against 3.847 V at ss_cold, 4.811 against 4.693 V
  at ff_hot; open-loop deck, 10 pF and 50 uA plus the divider's current).
- Cause: eq. 1 is a straight line through two points of a pump whose line does not pass
  where the paper's does. What pumps beside the storage caps is not separated here (the
  boost caps, whose charge BST pushes into the switches' nodes through the gate-boost PMOS
  each cycle, are a candidate). The open-loop gap is the 10 pF output: each cycle steps it
  by I / (f C_L) = 0.26 V, eq. 1 balances each transfer against the top of that sawtooth,
  and the mean lies half a step lower.
- Fix: eq. 1 keeps V_m (the paper's output threshold, no threshold with a boosted S5) as a
  fitted offset beside a fitted R_sw of either sign (the model says so), and the open-loop
  output takes the half step, I / (2 f C_L). The efficiency does not depend on either: it
  agreed within 0.06 points at the three corners in the same runs.

### 27. The drive deck stopped on its time step in the clock gate
- Seen: the first drive deck (clkgen, boost and core with VOUT held, kit clock gate on the
  bench clock) at tt stopped at 0.13 us, "timestep too small" at the latch node of the
  kit's sg13g2_lgcp_1, at the sign-off's default tolerance (it had run once before the
  0 V sources between the drivers and the core were added).
- Fix: reltol = 1e-4 in the drive and open-loop decks' common part, as in every macro deck
  (note 17). It ran then at the three corners.

### 28. A clkgen slip that moved nothing
- Seen: planted by hand for the model's fault, PHI1's final NMOS gated from g1p (the
  pull-up's pre-driver) instead of g1n changed clkgen's supply current at full rate from
  519.6 to 520.3 uA at tt (drive deck by hand, with CI ff739db's tt header and cells,
  the pump core extracted, that one line changed): no row and no model figure could catch it.
- Cause: the pre-driver's edges are fast against the final stage's, so the crossover
  current that the split gate saves is small (0.7 uA at 20 MHz).
- Kept: the split gate (it costs nothing); the model's planted fault is another slip (the
  doubler's flying caps at half their area, which the model sees in its boost rail v_b).

### 29. The ripple stretch goal of 60 mV is missed (stretch, not met; three attempts)
- Seen: ripple into 200 pF at 50 uA, CI ff739db (extracted core): 63.5 mV (tt), 64.1 mV
  (ss_cold), 72.2 mV (ff_hot); the 120 mV row is met.
- Cause: a limit cycle is a burst of two or three pumping cycles (regulation.png in the
  datasheet): the decision at one edge shows at the output only after the next cycle's
  transfer, so one cycle more than needed is always pumped, and each cycle steps the output by
  I_cyc / (f C_L), 24 to 31 mV at 3.0 V into 200 pF (model: the pump gives 96.7 to 125.3 uA
  at 3.0 V, every cycle pumping).
- Analysis (compact model, the fits of the model bench's runs before f122c7a: tt through
  `signoff sim`, ss_cold and ff_hot by hand on CI ff739db's cells): ripple scales with the step, so with the storage caps
  at 0.8 C (6.4 pF) the model gives 52.2 / 38.5 / 55.7 mV and at 0.7 C 46.1 / 34.7 / 46.3 mV
  (tt / ss_cold / ff_hot). The model reads the transistors' ripple 0 %, 20 % and 11 % low at
  those corners (datasheet, Compact model), so 0.7 C is the first step that clears 60 mV
  with that error added (some 51 mV at ff_hot). It costs 2.1 points of efficiency at tt
  (38.1 to 36.0 %), the reach at 3.0 V at ss_cold (96.7 to 68.1 uA, against the 52.5 uA
  that the load and the divider draw) and open-loop output at ss_cold (model, 10 pF: 3.85 to
  3.36 V, still above the 3.1 V row but below the plan's 3.4 V target).
- Tried (transistors, schematic core, `signoff sim ... --schematic` on copies of the tree of
  2f49915 with only the storage units changed; 50 uA into 200 pF):
  - 0.7 C (units of 30.4 um): ripple 51.1 / 48.6 / 52.8 mV, efficiency 36.2 / 40.6 / 31.5 %,
    vout_mean 2.992 / 2.990 / 2.994 V (regulation, tt / ss_cold / ff_hot): the stretch is met
    with 7 mV to spare. The headroom bench at ss_cold (nominal sample) then reads a margin of
    0.037 V, below the 0.1 V row, with VOUT still rising at 0.67 V/us in its window.
  - 0.8 C (32.6 um): ripple 57.1 mV and efficiency 32.5 % at ff_hot (regulation); headroom at
    ss_cold 0.273 V (nominal sample), VOUT rising at 0.65 V/us.
- What stopped it: the headroom bench started every node at 0 V and took its figure between
  1.5 and 2.0 us, before the open-loop output had settled (0.69 V/us at ss_cold in CI
  ff739db with 8 pF too), so its figure was a lower bound that falls faster than the settled
  output as C shrinks: the model's settled open-loop output at ss_cold (10 pF, 50 uA) is
  3.85 V at C, 3.57 V at 0.8 C and 3.36 V at 0.7 C, against that bench's 3.54, 3.27 and
  3.04 V. The bench now starts from precharged open-loop levels (note 30); 0.7 C to 0.75 C
  is the next step.
- Not done this round: either change (the core is redrawn from pump_core.sp's unit size by
  layout/pump_core.py, which now reads it, and every row is run again). The goal stays
  listed (signoff/pending, ripple_stretch_60mv) with its best figure, 63.5 mV at tt with C,
  and 51.1 / 48.6 / 52.8 mV with 0.7 C on the schematic core.

### 30. The headroom bench read the open-loop output before it had settled
- Seen: CI ff739db, headroom at ss_cold: vout_margin 0.538 V with VOUT still rising at
  0.69 V/us in the window (0.51 V/us at tt); the compact model's settled open-loop output
  there (10 pF, 50 uA and the divider's current) is 3.85 V, a margin of 0.85 V.
- Cause: the bench started every node at 0 V (uic) and took its figure 1.5 to 2.0 us later,
  while the stage caps and the 10 pF were still charging: its figure was the start-up's, a
  lower bound of the open-loop output, and it fell with C faster than the output does (note 29).
- Fix: the bench starts from nodes precharged near the open-loop output
  (benches/precharge_open.inc: VOUT at 3.6 VDD, the stage nodes in the regulation bench's
  proportions), as the specification asks of steady-state benches. Nominal samples,
  extracted core, `signoff sim` on copies of the tree of 2f49915: with 3.55 VDD,
  vout_margin 0.863 / 1.345 / 1.724 V at ss_cold / tt / ff_hot, VOUT moving 0.10 / 0.08 /
  0.08 V/us; with 3.6 VDD (kept), 0.867 V at ss_cold and 1.348 V at tt, 0.095 and
  0.075 V/us: still a slow rise, so the figure stays a slight lower bound. |Vgs| of S1 to
  S5 at ss_cold 1.759, 1.594, 1.599, 1.598, 1.731 V (from 0 V in CI ff739db: 1.79, 1.58,
  1.58, 1.60, 1.76 V).
- In CI 520156e: open_loop 0.860 V (mean - 3 sigma of 16 samples at ss_cold, mean 0.866 V,
  against 0.522 V from 0 V in CI ff739db); the five switch_vgs rows met, least 1.594 V (S2,
  nominal), 1.580 V over the 16 samples.

## Layout

### 18. Contact rules in the substrate rings
- Seen: first DRC of the drawn core: contact-size and spacing errors where ring sides and the
  VSS strap meet.
- Cause: overlapping contact arrays merged into bars.
- Fix: the ring contacts are drawn in pieces that do not overlap.

### 19. The whole macro with the extracted core: its operating point failed at 1.08 V
- Seen, first try: with pump_core's layout key in the macro configuration (every bench on the
  extracted core: 61 finger devices and 86 coupling caps, down to 5 aF) the regulation bench
  at tt stopped on "timestep too small" at 0.25 us (node vref), the startup bench at ff_hot at
  1.9 ns (node ck), at ss_cold at 1.5 us (node vref).
- Probable cause of that part (not shown by a run of its own): the benches named the
  switches' gates and wells inside the switch subcircuit (xs1.g, xs1.nw), which the flat
  extraction does not have, so the precharge could not hold them. Fix: pump_switch takes its gate and well as ports (G, NW) and
  pump_core names them G1..G5 and W1..W5, the names the extraction keeps; the benches read
  and precharge those.
- Seen after the fix (`signoff sim` with a copy of the macro configuration that has the
  layout key, this round): the regulation bench runs at tt (vout_mean 3.0007 V, ripple_pp
  71.5 mV, efficiency 38.2 %, idd 0.331 mA, hv 2.34 V) and at ff_hot (3.0031 V, 63.6 mV,
  33.5 %, 0.340 mA, hv 2.55 V), within 1.4 mV of ripple and 0.7 points of efficiency of the
  schematic core. At ss_cold its operating point fails: every node goes to NaN from the first
  gmin step, then source stepping and the transient operating point fail. The same deck with
  the coupling caps removed, with the drawn diffusion areas removed, with gmin = 1e-10, at
  27 C, or at the tt process with 0 C and 1.08 V fails the same way; at tt with 1.2 V and
  27 C and at ff_hot with 1.32 V it runs.
- Cause: the operating point's first attempt, a plain Newton iteration from zero, ran every
  node to NaN, and the gmin and source stepping that followed it did not recover. The
  extracted core is the schematic's circuit (same devices, split into single fingers, with
  their drawn junction areas and the coupling caps), so the difference most likely lies in
  the order and conditioning of the matrix (not shown by a run of its own). A copy of the failing ss_cold deck
  cut to 2 ns (this round) failed as it was, and with itl1 = 1000 and 20 gmin steps, and with
  rshunt = 1e14; it ran with `.option noopiter` (gmin stepping from the start) and with
  rshunt = 1e12, and its first time point then holds VOUT at 3.0000 V and N1 at 1.1952 V,
  the precharge, as with the schematic core.
- Fix: `.option noopiter` beside the precharge (benches/precharge.inc), which changes only
  how the operating point is searched for, not the circuit; the macro configuration takes
  pump_core's layout key, so every bench simulates the extracted core. Regulation with it
  (`signoff sim signoff/gaterail.toml regulation`, each corner, this round): ss_cold
  3.0003 V, ripple_pp 75.8 mV, efficiency 42.3 %, idd 0.333 mA, hv 2.10 V, lv 1.21 V;
  tt 3.0007 V, 71.5 mV, 38.2 %, 0.331 mA; ff_hot 3.0031 V, 63.6 mV, 33.5 %, 0.340 mA.


## Simulation cost

### 31. An event-driven view of the controller (DR17, DR21)
- What: build/ctrl/gaterail_ctrl_ev.sp (`make`, from synth/gaterail_ctrl_ev.sp.in), with
  the transistor view's ports in their order; a deck takes it by including
  benches/macro_sources_ev.inc in place of benches/macro_sources.inc. The synthesised
  netlist (build/ctrl/gaterail_ctrl_syn.v, the one the logic bench runs) runs in Icarus
  through d_cosim behind rtl/gaterail_ctrl_cosim.sv, with one input and one output
  vector; CLKG comes from the kit's sg13g2_lgcp_1 as transistors, fed by CLKB and by the
  netlist's GATE net; T0..T3, BOOSTEN and READY come out of sg13g2_buf_1 cells. 44 of the
  controller's 208 devices remain. Bridges at VDD / 2, and 0 and VDD; the removed cells'
  input capacitance (typical Liberty) stays on CLK, EN, SKIP and TRIM. Delays: one rise
  and one fall per output from the kit's Liberty (dfrbpq_1 CLK->Q and RESET_B->Q,
  nor2b_1 A->Y, dlhq_1 D->Q, at 0.0966 ns input transition and the output's load), one
  compiled model per Liberty corner; the corner follows the supply param vdd (1.08 V slow,
  1.2 V typical, 1.32 V fast) unless a command bench sets ctrl_liberty (the trim bench
  does, from SIGNOFF_PROCESS). An X or Z output leaves as GATE, BOOSTEN, READY low and each
  T bit the inverse of its TRIM bit; the flip-flops clear from t = 0 while EN is low.
  tests/test_ctrl_ev.py holds both (Icarus at the three corners; ngspice at 1.08, 1.2 and
  1.32 V). The logic bench and reset test on the same netlist
  (`signoff sim signoff/gaterail.toml logic`, tree of b84ab6a): failures = 0,
  unknown_outputs = 0.
- Seen, first builds (this round): (1) with d_cosim's least output delay, 1 ps, a
  controller-only deck printed "Error: time reversal" from the Icarus shim twice in 800 ns:
  an output needs the time step cut back to a third of that delay after it, and ngspice's
  next step landed 1.3 ps before the output. Fix: d_cosim delay 30 ps, taken off the
  Liberty figures in the Icarus model together with half the bridge's edge (the fast
  corner's GATE fall, 34 ps, arrives 6.5 ps late); no such message in any run since.
  (2) With any XSPICE device ngspice lowers trtol from 7 to 1 for the whole circuit
  ("Reducing trtol to 1 for xspice 'A' devices"): headroom at ss_cold, nominal sample, with
  a first build of the view (its delays not yet final), ran
  1354 accepted and 588 rejected time points and 6479 Newton iterations a cycle, 607 s,
  against the transistor view's 706, 307, 3831 and 510 s, and so was slower. Fix: the view
  sets xtrtol = 7 (the benches' trtol), in a .control block of its own.
- Compared (this round; `signoff sim signoff/gaterail.toml BENCH --corner C --samples 0`,
  each view in its own copy of the tree of b84ab6a, the event runs with
  benches/macro_sources.inc including build/ctrl/gaterail_ctrl_ev.sp, nothing else
  changed; the trim point with `--at vdd=1.08 --at temp=0`):

| bench, corner | figure | transistor view | event view | difference |
|---|---|---|---|---|
| startup, ss_cold | t_settle | 6.9168 us | 6.9168 us | 0 |
| | hv_vmax / lv_vmax | 2.4211 / 1.2141 V | 2.4210 / 1.2157 V | -0.1 / +1.6 mV |
| | overshoot | 32.775 mV | 32.777 mV | +0.002 mV |
| | vb_min_boosting | 1.9460 V | 1.9460 V | 0 |
| startup, ff_hot | t_settle | 5.2576 us | 5.2576 us | 0 |
| | hv_vmax / lv_vmax | 3.2490 / 1.4180 V | 3.2490 / 1.4179 V | 0 / -0.1 mV |
| | overshoot | 33.986 mV | 33.987 mV | +0.001 mV |
| | vb_min_boosting | 2.3528 V | 2.3529 V | +0.1 mV |
| headroom, ss_cold | vout_margin | 0.86674 V | 0.86521 V | -1.5 mV |
| | vgs_s1..s5 | 1.7586, 1.5937, 1.5991, 1.5984, 1.7311 V | 1.7581, 1.5937, 1.5983, 1.5984, 1.7306 V | -0.8 mV at most |
| | hv_vmax | 2.0742 V | 2.0742 V | 0 |
| regulation, tt | vout_mean | 2.999984 V | 2.999990 V | +0.006 mV |
| | ripple_pp | 63.497 mV | 63.496 mV | -0.002 % |
| | idd / efficiency | 0.32873 mA / 38.062 % | 0.32772 mA / 38.182 % | -1.01 uA / +0.12 points |
| | hv_vmax / lv_vmax | 2.33554 / 1.30450 V | 2.33551 / 1.30449 V | -0.03 / -0.01 mV |
| trim, tt, 1.08 V, 0 C | vout_untrimmed, code | 2.999984 V, 8 | 2.999990 V, 8 | +0.006 mV |
| | vout_mean (trapezoidal) | 2.994758 V | 2.994766 V | +0.008 mV |

  Every difference is inside the levers' tolerances (architecture, section Simulation
  cost) except the headroom's vout_margin, which no tolerance names: -1.5 mV there, where
  VOUT still rises 0.095 V/us in the window (note 30), is as much as that ramp moves in
  16 ns (its cause was not looked for). Regulation's idd and efficiency differ by the controller's own supply current,
  which the event view leaves out: 1.0 uA of 0.329 mA (0.31 %), 0.12 points. The trim
  bench's trimmed run stopped on "timestep too small" at 0.63 us (node vref) with gear in
  the transistor view and ran with trapezoidal integration (retries = 1, vout_mean 2.99476
  V); with the event view it ran with gear (2.994824 V, retries = 0), and the row above
  compares the same deck with trapezoidal integration in both views (the event view's run
  by hand, `ngspice -b trimmed_trap.sp` in the bench's folder).
- Cost, from each run's rusage (benches/profile.inc); time points a cycle accepted plus
  rejected, transient seconds as ngspice counts them:

| run | cycles | time points a cycle | Newton iterations a cycle | transistor view | event view | speed-up |
|---|---|---|---|---|---|---|
| startup, ss_cold | 206.6 | 973 / 972 | 3667 / 3667 | 2347 s, 11.4 s a cycle | 1297 s, 6.3 s a cycle | 1.81 |
| startup, ff_hot | 170.6 | 891 / 890 | 3247 / 3245 | 1816 s, 10.6 s a cycle | 930 s, 5.4 s a cycle | 1.95 |
| headroom, ss_cold | 40 | 1014 / 1021 | 3831 / 3865 | 510 s, 12.7 s a cycle | 282 s, 7.0 s a cycle | 1.81 |
| regulation, tt (both at once) | 60 | 661 / 666 | 2414 / 2431 | 425 s, 7.1 s a cycle | 274 s, 4.6 s a cycle | 1.55 |
| trim, untrimmed run | 60 | 661 / 666 | 2414 / 2431 | 383 s | 261 s | 1.47 |

  The views take the same time points and iterations (within 1 %); each iteration costs
  about 35 to 50 % less. The machine was shared (load 1 to 15 on 8 cores over the
  afternoon), and only the two regulation runs ran side by side: 1.55 is the figure to
  budget with; the startup and headroom runs of the two views ran at different times and
  under different loads.
- Not run: startup at tt, regulation at ss_cold and ff_hot, headroom's 16 mismatch samples,
  the other trim points, and the tenth-step reference that the architecture asks a lever
  to be held against; the figures above compare the two views at the benches' own step.
- Seen after, with trapezoidal integration (note 32; `signoff sim` on the tree of 1c16e25
  with the start-up, cut start-up and trim decks on the event view, this round): the
  headroom bench at ss_cold (a copy of the deck on the event view) and the startup bench at
  ss_cold printed "XSPICE time is behind vtime" and "Error: time reversal (1.76293e-07 ->
  1.762720597e-07) in Icarus Shim VPI!" at 176 ns, the clock edge at which the
  synchroniser releases BOOSTEN and the boost starts: ngspice took back a step of 2 fs to
  21 ps after Icarus had gone ahead, which d_cosim cannot undo, though the model is marked
  irreversible. The runs went on, but an ngspice error voids a run. The cut start-up at tt
  and ff_hot and two trim points ran clean (2 of 7 runs failed).
- Not taken in the sign-off this round: every bench keeps the transistor view, and the
  view stays in the tree (`make` builds it, tests/test_ctrl_ev.py runs it) for a build of
  d_cosim or a step control that does not go back past the co-simulation. With gear it ran
  clean in the runs above, but gear at ss_cold reads 2.1 mV and 3.7 % of ripple from the
  reference (note 32), outside the levers' tolerances.
- Taken since, with gear (note 45), in the benches that read no supply current: note 47.

### 32. Gear at the default tolerance read the block benches' timing off by up to 0.3 ns
- Seen, checking trapezoidal integration (the lever of the architecture, section Simulation
  cost) against runs at a tenth of the step with reltol = 1e-4 and gear (the reference),
  `signoff sim` of copies of the configuration and decks, tree of 2a5257e, this round:
  - Regulation bench (60 cycles, step cap 0.5 ns, reltol 1e-4, extracted core), trap
    against the reference:

    | corner | vout_mean (V) | ripple_pp (mV) | efficiency (%) | idd (mA) | hv / lv stress (V) | Newton iterations a cycle |
    |---|---|---|---|---|---|---|
    | tt | 2.999956 / 2.999933 | 63.477 / 63.457 | 37.952 / 37.973 | 0.32968 / 0.32948 | 2.3353 / 2.3354, 1.3048 / 1.3045 | 1909 / 3814 |
    | ss_cold | 2.999806 / 2.999602 | 66.654 / 66.583 | 42.165 / 42.176 | 0.32651 / 0.32630 | 2.1046 / 2.1047, 1.2087 / 1.2119 | 2123 / 4090 |
    | ff_hot | 3.003803 / 3.003775 | 72.172 / 72.166 | 33.258 / 33.267 | 0.33885 / 0.33873 | 2.5530 / 2.5531, 1.3963 / 1.3958 | 1794 / 3651 |

    Within the tolerances (vout_mean 1 mV, ripple 2 %, efficiency 0.3 points) at every
    corner; gear at tt (the same run with gear: 2414 iterations a cycle, 21 % more than trap)
    read 2.999984 V, 63.497 mV, 38.062 %: also within them. At ss_cold, CI 520156e (gear)
    read 2.9975 V and 64.1 mV, 2.1 mV and 3.7 % from the reference, as note 25 had found.
  - Block benches (clkgen, boost, comparator, divider, pump), at their own step and the
    default reltol of 1e-3: trap moved clkgen's spacings by up to 0.21 ns and its window by
    0.15 ns from gear. The reference showed both off: clkgen_window at ss_cold 11.829 ns
    against 12.148 ns (gear) and 12.082 ns (trap); clkgen_spacing at tt 2.370 ns against
    2.338 (gear) and 2.130 (trap); comparator_decision at ff_hot 3.501 ns against 3.386
    (gear); boost_rail within 2.3 mV, divider_step within 0.003 points, vout_ol within
    3.5 mV.
- Cause: the block benches ran at the default reltol, which lets the step grow through the
  edges that the timing figures read; the same decks at reltol = 1e-4 with their own step
  (clkgen also at a 0.5 ns cap) read, with gear or trap, within 0.04 ns of the reference.
- Fix: reltol = 1e-4 in the five block decks, as in the macro decks, and trapezoidal
  integration in both configurations. Trap at 1e-4 against the reference, every block row
  at the three corners: clkgen_window within 0.04 ns (ss_cold 11.869 against 11.829 ns),
  clkgen_spacing within 0.002 ns, comparator_decision within 0.007 ns, boost_rail within
  0.5 mV, divider_step within 0.001 points, vout_ol within 0.7 mV. The comparator's
  kickback reads 0.02 to 0.06 mV at a tenth of the step against 0.001 to 0.015 mV at its
  own (the residual read at one instant); the limit is 1 mV.
- Found by it, unmet: the conduction window at ss_cold is 11.87 ns (11.83 ns at a tenth
  of the step), not 12.15 ns, against the plan's 12 ns (row clkgen_window, listed in
  signoff/pending). The macro's own rows at ss_cold hold with it (the macro decks always ran
  at 1e-4); what gives the window back is clkgen's margin, the planned next work on clkgen
  (architecture, section More drawn blocks). The crossings (doc/crossings.md) were read at
  the default tolerance and are not run again here.
- Headroom bench at ss_cold, nominal sample, trap against the reference (0.05 ns cap):
  vout_margin 0.86619 / 0.86567 V, |Vgs| of S1 to S5 1.7576 / 1.7583, 1.5936 / 1.5933,
  1.5982 / 1.5993, 1.5983 / 1.5979, 1.7309 / 1.7319 V, hv 2.0739 / 2.0740 V, lv
  1.2027 / 1.2027 V (within 1.1 mV); 2852 Newton iterations a cycle (open loop).
- Not compared with a reference at a tenth of the step: the start-up runs (28 us at a tenth
  of the step is about 75 minutes a corner); they are compared with gear (note 33).

### 33. Start-up at tt and ff_hot ran 8.5 to 8.8 us to show a stress that peaks at 0.33 us
- Seen: the startup bench at ff_hot with trap (`signoff sim` with a copy of the deck that
  writes the hv figure's waveform, this round): hv_vmax 3.2491 V at 0.331 us after the start,
  then lower in every later interval: 3.099 V (0.5 to 1 us), 2.897 (1 to 2 us), 2.742
  (2 to 3 us), 2.687, 2.614, 2.554, 2.553 V (each further us to 8.5 us, regulation). At tt
  (gear, this round): hv_vmax 2.982 V at 0.333 us. The run went to 8.53 us (170 cycles,
  432,304 Newton iterations) for that figure and t_settle (5.258 us; CI 520156e, gear:
  5.26 us, hv 3.25 V).
- Fix (design review DR18): the whole start-up at ss_cold alone, the corner of the row
  startup; at tt and ff_hot benches/startup_cut.sp, the same circuit (benches/
  startup_fixture.inc) for the first 2.5 us, holds the stress rows (startup_cut_hv_stress),
  prints when the peak came and fails a peak less than 1 us before its end
  (startup_cut_peak_lead, benches/peak_time.inc with its known-answer tests), and shows
  design review DR15 (a discharged boost rail does not stall the macro) by VB and VOUT at
  its end (startup_cut_boost_rail, startup_cut_vout: 1.9 V and 1.0 V; at ff_hot VB
  2.43 V and VOUT about 1.4 V there). Up to its end the cut run is the whole run: a 4 us
  version at ff_hot read the whole run's hv_vmax, lv_vmax and S5 figures to the digit
  (3.2491, 1.4185, 2.7857 V), 238,153 iterations.

### 34. Trim runs of 60 cycles to read one mean
- Seen: the trim bench ran the 60-cycle regulation deck twice a point and sample (40 of the
  68 runs of CI 520156e), reading only vout_mean; at the five samples that kept code 8 the
  trimmed run was the untrimmed run again.
- Fix (design review DR17): benches/trim_run.sp, the regulation bench's circuit (benches/
  regulation_fixture.inc) run until the fifth resume edge after 0.525 us
  (benches/count_run.inc, with its known-answer tests), so its mean spans four whole limit
  cycles; tools/trim_bench.py does not simulate a trimmed run whose deck is the untrimmed
  run's (the trim point, code 8) and prints runs = 1 there. Against the 60-cycle regulation
  run (trap, the waveforms of note 32's runs): the mean over four limit cycles differs by
  -0.21 mV at tt (run stopped at 40.6 cycles), 0 at ss_cold (52.6 cycles: the 60-cycle run
  has only those five edges) and +0.98 mV at ff_hot (38.6 cycles), where the limit cycles
  run 5 to 8 clock cycles with no repeat inside the run: within the 1 mV tolerance, with
  little to spare at ff_hot. The trim point at ss_cold, 1.32 V, 0 C (`signoff sim ... trim
  --corner ss_cold --at vdd=1.32 --at temp=0`, this round): untrimmed 3.0044 V in 43.6
  cycles, trimmed 3.0156 V in 50.6 cycles (CI 520156e, gear, 60 cycles: 3.0036 and
  3.0149 V).

### 35. Trim runs lost their count at a resume
- Seen: clean-clone CI run of 1140dd0 (SIGNOFF FAIL): four of the 32 trim runs that stop on
  a count (note 34) gave no figure, the untrimmed runs of samples 1, 4 and 6 and the trimmed
  run at tt, 1.32 V, 100 C: "fewer than five resume edges after 0.525 us in 80 clock
  cycles". Their logs: after a `stop when` and `resume`, ngspice stopped on its time step
  (6e-22 s; nodes vref, and xdut.bst1 at 0.525 us, where the run had just stopped) and
  began the analysis again in a new plot, so the count's vectors were gone. The other 28
  ran, as did the startup bench's three stops at ss_cold and every run with no stop.
- Probable cause (not shown by a run of its own): ngspice interrupts the analysis for a
  `stop when` from inside its Newton iteration ("Too many iterations without convergence",
  "run simulation interrupted" at each stop), and a resume from there can restart the
  step at VREF's pin, whose 2 pF cap_cmim carries the model's 55 mOhm in series (note 23),
  with trapezoidal integration.
- Fix: the trim bench runs a count run that fails in any way once more as the 60-cycle
  regulation deck, the lever's own reference, which has no stop, and says so as
  fallbacks = N (tests in tests/test_measures.py). A loop that does not regulate fails
  both. The failures are deterministic (fixed seeds): the same four runs fall back in each
  CI, at the cost of their broken part and a 60-cycle run each.

### 36. The conduction window at ss_cold was 11.87 ns against 12 ns
- Seen: the clkgen bench at reltol 1e-4 (note 32) read the conduction window at ss_cold as
  11.87 ns against the plan's 12 ns (architecture, section Pump; row clkgen_window, on the
  pending list since). Its heavy-load spacings there were BST-to-PHI 4.90 ns, gap 4.55 ns
  and guard 3.67 ns: a sequence of 13.1 ns in the 25 ns half period.
- Cause: the gap and guard delays (Df, Dg: rppd 105 um and 100 um with 13.5 fF of MIM)
  were sized for 1.6 and 1.8 ns at ff_hot with the pump's light load, above the 1.5 ns the
  plan asks, and the chain around them (PHI's sense inverters, the NOR, the PHI taper and
  its 1.45 ns edges into 16.5 pF) is 2.0 to 2.7 times slower at ss_cold, so each tenth of a
  ns of margin at ff_hot cost two to three at ss_cold.
- Fix: Df 80 um and Dg 75 um (circuits/clkgen.sp). `signoff sim signoff/gaterail.toml
  clkgen --corner C` at each corner (schematic: clkgen and boost), this round, old / new:

  | corner | window t_win1 (ns) | least spacing, heavy (ns) | gap / guard, light (ns) | own current (uA) |
  |---|---|---|---|---|
  | tt | 17.19 / 17.75 | 2.37 / 2.11 | 2.28, 2.21 / 1.97, 1.95 | 27.2 / 27.3 |
  | ss_cold | 11.87 / 12.58 | 3.67 / 3.32 | 3.36, 3.36 / 2.96, 3.00 | 22.7 / 22.6 |
  | ff_hot | 19.14 / 19.60 | 1.65 / 1.65 | 1.80, 1.79 / 1.54, 1.58 | 36.9 / 37.5 |

  (old: the clean-clone CI run of 0075c59; the light-load gap and guard are those of the
  rising CLKG edge.)

  The least heavy-load spacing at ff_hot is BST-to-PHI (1.65 ns, Dd, not changed); gap and
  guard with the light load stay at 1.5 ns or more at ff_hot. A first try at Df 60 um gave
  a window of 12.80 ns at ss_cold but a light-load gap of 1.36 ns at ff_hot, below the
  plan's 1.5 ns, and was not kept. The crossings (`make crossings`, doc/crossings.md, tree
  of the commit that recorded them, this round; every block deck at reltol 1e-4 now):
  every row met; window 13.87 / 17.83 / 18.83 ns and least spacing 3.01 / 2.18 / 1.85 ns
  at x_ss_cold_bcs / x_ff_hot_low / x_ff_hot_wcs.
- The macro (core extracted), `signoff sim signoff/gaterail.toml regulation --corner C`,
  this round, against
  the clean-clone CI run of 0075c59: at ss_cold 2.9973 V (2.9998), ripple 63.66 mV (66.7),
  efficiency 42.27 % (42.17); at tt 2.9989 V (3.0000), ripple 64.33 mV (63.5), efficiency
  38.01 % (37.95). The wider window moves more charge a cycle at ss_cold.

### 37. A count run with one stop, and the trim point that still falls back
- Seen: the four count runs of note 35 each fell back to the 60-cycle deck in every CI, at
  the cost of their broken part and a 60-cycle run each: 3,443 s of the 10,254 s of trim
  in the clean-clone CI run of 0075c59 (samples 1, 4 and 6 at tt, and tt at 1.32 V,
  100 C), against about 450 s for a point that does not fall back.
- Fix: the run stops once, with no resume. An in-deck counter (benches/resume_count.inc,
  a measurement that loads no node of the macro: a copy of SKIP, a 1 ns RC whose current
  is SKIP's slope, and a behavioural source that integrates the falling part from t_from
  on into 1 F) rises by one for each whole fall of SKIP, and the deck's only `stop when`
  waits for it to pass n_edges - 0.5 (benches/count_run.inc). The RC's time constant lies
  above half the largest step, so trapezoidal integration cannot ring its current through
  zero into extra counts. Known-answer tests (tests/test_measures.py): the nth fall after
  t_from at 5 ns and at 0.5 ns steps with 50 ps edges under trapezoidal integration, no
  SKIP, too few edges, and runts from 1.2 V to 0.6 V that count half an edge each.
- Run (macro, core extracted; `signoff sim signoff/gaterail.toml trim --corner tt
  --samples 6`, this round, tree
  of a54eb1d, with the gap and guard of note 36): samples 1 to 6 and the four tt points
  stopped on their fifth edge after 36 to 44 clock cycles, samples 1, 4 and 6 with no
  fallback; vout_mean between 2.985 V and 3.011 V. The trimmed run at tt, 1.32 V, 100 C
  still fell back: it stopped on "timestep too small" at 0.325 us, node vref, at a CLK
  rising edge and before the count starts, so no stop or resume was involved. The cause
  that note 35 gave (a resume from inside a Newton iteration) is then not the cause of
  that run's failure; in the three samples it may have been, and they no longer fail.
- Tried for that point, a copy of its deck run alone (tree of a54eb1d, this round):
  trapezoidal integration with xmu = 0.49 (2 % backward Euler) got past 0.325 us and then
  stopped at 1.879 us, node ck (the CLK pin: 200 Ohm and 50 fF into the kit's buffer),
  with three of five edges seen; gear ran the first 0.45 us. xmu = 0.49 moved the
  regulation bench's figures at tt and ff_hot by 0.0 mV, 0.005 % of ripple and 0.03
  points of efficiency and its Newton iterations by -0.4 %, and the five block benches at
  ss_cold by 0.02 ns at most: no gain in time and no cure, so it was not taken. The point
  keeps its fallback (fallbacks = 1, and its cost in the cost table), and the cause of the
  time step's collapse at the macro's input pins is not known yet.

### 38. The headroom bench's open-loop output had not settled in 40 cycles
- Seen: the headroom bench's VOUT still rose in its window (vout_slope 0.095 V/us at
  ss_cold and 0.075 V/us at tt in CI 520156e, datasheet note 1), and its 17 runs of 40
  cycles took 5,690 s of transient analysis in CI 0075c59, 27 % of that CI's (README,
  section Simulation speed). The same deck run to 6.025 us, figures over its last 0.5 us
  (macro, core extracted; `signoff sim` with a scratch copy of benches/headroom.sp, .tran and window moved and a
  line that writes the waveforms, not committed; nominal samples, tree of a718eef; 120
  cycles, 885 s and 876 s of transient analysis): vout_margin 1.3886 V at tt and 0.9181 V
  at ss_cold, VOUT moving -0.08 and -0.01 mV/us, against 1.348 V (CI 520156e) and 0.866 V
  (mean of the 16 samples, CI 0075c59) from 40 cycles: the bench read the open-loop output
  40 to 52 mV low.
  |Vgs| of S1 to S5 1.9667, 1.7896, 1.8022, 1.7917, 1.8411 V (tt) and 1.7513, 1.5975,
  1.6014, 1.5994, 1.7276 V (ss_cold); hv_vmax 2.2954 / 2.0721 V, lv_vmax 1.3038 /
  1.2025 V. Settled means (last 10 cycles, tt / ss_cold, V): VOUT 4.389 / 3.918, N1 1.535 /
  1.348, N2 2.357 / 2.090, N3 3.162 / 2.814, N4 3.988 / 3.555, W1..W5 1.650, 2.455, 3.260,
  4.085, 4.450 / 1.530, 2.254, 2.977, 3.718, 4.034, G1..G5 0.859, 1.789, 2.579, 3.419,
  3.726 / 0.934, 1.786, 2.495, 3.250, 3.458, VB 2.228 / 1.999.
- Cause: not mainly the stage levels of the old start. The pump is parked for the first
  0.23 us (EN at 100 ns, BOOSTEN two clocks later) while the 50 uA drains the 10 pF by
  1.1 V, and then the boost rail climbs from VDD over some 5 cycles at tt and 20 at
  ss_cold. The charge lost sits in the ladder's slowest mode: from cycle 16 on, the cycle
  means of the long runs follow one exponential to within 0.5 mV, time constant 10.6
  cycles (tt) and 10.7 (ss_cold), 0.71 V and 0.88 V at VOUT at the first transfer, so
  from that start VOUT comes within 1 mV only after some 75 cycles. A second fault
  showed in the mismatch samples at ss_cold: clkgen's BOOSTEN latch of side 2 holds while
  side 2 is on (the parked state), and the operating point left it at mid-rail (0.53 to
  0.55 V, nominal and sample 2; cleared in sample 1 and at tt); it fell either way in the
  run, and where it fell high the start had an extra S1, S3, S5 window with VB at VDD,
  which moved the slow mode's amplitude by about 26 mV at VOUT (nominal, ss_cold). With
  levels fitted to the nominal run, where it fell high, sample 1 read 6.7 mV above its
  6.025 us figure after 22 cycles and sample 2 0.1 mV below.
- Fix: benches/precharge_open.inc starts each node where that mode is cancelled (the old
  start plus the mode's amplitude at the first transfer, fitted to the long runs, then
  corrected from 36-cycle runs of the new start: once at tt, three times at ss_cold),
  linear in VDD through the two corners, and starts the side-2 latch cleared (EN2 low). The
  bench runs 22 cycles and reads its figures over the 4 whole cycles 0.925 to 1.125 us:
  ss_cold sets the length, where the |Vgs| follow the boost rail to about cycle 18.
- Short run against the 6.025 us runs (`signoff sim signoff/gaterail.toml headroom`,
  this round: tt with `--samples 0` on the tree of dbea789, ss_cold with `--samples 2` on
  the same deck before its commit, whose later edits are comments; the samples' long runs
  are their run.sp to 6.025 us, by hand):

  | run | vout_margin, short - long | \|Vgs\| S1..S5, short - long | hv, lv | vout_slope |
  |---|---|---|---|---|
  | tt | 1.3885 V, -0.10 mV | +0.08 to +0.30 mV | -0.01, -0.33 mV | 0.7 mV/us |
  | ss_cold | 0.9181 V, -0.03 mV | -3.9 to -4.4 mV | -0.07, +1.0 mV | 2.9 mV/us |
  | ss_cold sample 1 | 0.9177 V, +0.50 mV | -3.0 to -3.9 mV | -0.15, +0.06 mV | 1.3 mV/us |
  | ss_cold sample 2 | 0.9182 V, -0.30 mV | -3.5 to -3.8 mV | -0.06, -0.06 mV | 5.8 mV/us |

  The |Vgs| at ss_cold read about 4 mV low: the boost rail's tail (1.2 mV low at cycle
  22). Not run: the other 14 samples, ff_hot (the include's levels are an extrapolation
  there; the headroom rows are at tt and ss_cold).
- Cost, each run, this machine while shared: 22 cycles, 2,670 to 2,690 Newton iterations
  and 477 to 495 time points a cycle, 142 to 153 s of transient analysis; the 40-cycle
  deck in CI 0075c59 took 2,810 to 2,890 iterations a cycle and 296 to 357 s. For the 17
  runs of a CI about 2,500 s in place of 5,690 s (an estimate from these runs, not a CI).
- The model bench's open-loop run (benches/model/open_loop.sp) had the same fault: VOUT
  started at the model's vpre and the stages at the regulation bench's levels, and the mean
  over 1 to 2 us of its 40 cycles (`signoff sim signoff/gaterail.toml model`, each corner,
  tree of a718eef, the ff_hot run stopped by hand after its open-loop deck: 4.3241 / 3.8433 / 4.6907 V at tt / ss_cold / ff_hot) lay 60 / 69 / 75 mV
  below the same deck run to 6 us (by hand, mean over 5 to 6 us: 4.3843 / 3.9122 /
  4.7659 V, VOUT moving 0.06 to 0.09 mV/us). It now starts where it lands on its settled
  cycle (the levels at the three corners, a quadratic in VDD through them) and runs 30
  cycles, the mean over 1 to 1.5 us: 4.3844 / 3.9117 / 4.7657 V, +0.12 / -0.57 / -0.17 mV
  from the 6 us runs (`signoff sim signoff/gaterail.toml model`, each corner, tree of
  c3144f8, this round; the same figures as the deck's runs by hand before its commit).
  Row model_agreement met there: 0.097 / 0.020 / 0.033 points. The model's own figure
  (vout_ol_model 4.310 / 3.849 / 4.684 V) now lies 74 / 62 / 82 mV below the transistors'.
  Cost a corner: 85,000 Newton iterations (2,850 a cycle, as before), 78 to 80 s of
  transient analysis in place of 103 to 108 s.

### 39. The start-up run's last second microsecond
- Seen: the startup bench at ss_cold, the longest run of CI and its last to end (1,492 s
  of transient analysis in CI 0075c59, README, section Simulation speed), ran 3 us past
  the comparator's first skip: 1 us for the loop's first limit cycles and a final window
  of 2 us for the regulated mean, against which t_settle is read.
- Lever (architecture, section Simulation cost): 2 us past the first skip with a final
  window of 1 us (20 clock cycles, some four limit cycles). Held against the whole run
  (macro, core extracted):
  `signoff sim signoff/gaterail.toml startup --corner ss_cold`, this round, the tree of
  f6f3be4 (note 36's clkgen) with lines added to the deck that judge the same waveform a
  second time as if the run had ended 2 us after the first skip (not committed): t_settle
  6.8144 us (3 us, 2 us window) against 6.8146 us (2 us, 1 us window), 0.003 %; the
  regulated mean 2.9989 / 2.9995 V, the overshoot 31.14 / 30.53 mV, settled 1 in both.
  The stress figures are maxima over the whole run and peak in its first microsecond
  (hv_vmax 2.4424 V, lv_vmax 1.2171 V). The run ended at 10.18 us; it now ends at about
  9.18 us, 20 clock cycles (about 145 s) less. Taken: benches/startup.sp (t_after 2 us,
  t_fin 1 us) and tools/datasheet_plots.py's T_FIN, whose not-settled test now drops VOUT
  inside the shorter window.

### 40. The headroom start after clkgen's shorter gap and guard
- Seen: note 38's start was fitted on the tree before note 36. With the shorter gap and
  guard the settled open-loop output rose, and the 22-cycle run (macro, core extracted;
  `signoff sim
  signoff/gaterail.toml headroom --corner C --samples 0`, tree of 8fd64af, this round)
  read vout_margin 1.3959 V at tt and 0.9281 V at ss_cold, against 1.4002 V and 0.93136 V
  from the same start run 60 cycles with the window over its last 4 cycles (a scratch copy
  of the deck, .tran to 3.025 us, not committed; vout_slope -0.3 and -0.2 mV/us): 4.3 and
  3.3 mV low, outside the 1 mV of the architecture's tolerance.
- Fix: benches/precharge_open.inc moves each level by dpo times its node's share of VOUT's
  rise (0.10, 0.36, 0.61, 0.87 for N1 to N4, 1 for VOUT), dpo linear in VDD: 13.3 mV at
  ss_cold and 19.2 mV at tt (a first try of 11.6 mV at tt left -1.7 mV).
- Against the 60-cycle runs (this round, tree of this note's commit): vout_margin 1.4001 V
  at tt (-0.1 mV) and 0.93128 V at ss_cold (-0.08 mV); |Vgs| of S1 to S5 within +0.5 mV
  (tt) and -4.1 mV (ss_cold, the boost rail's tail, as in note 38); hv_vmax within 0.1 mV,
  lv_vmax within 0.6 mV; vout_slope 2.2 and 4.6 mV/us. Samples 1 and 2 at ss_cold
  (`--samples 2`): 0.93077 to 0.93145 V, slope 3.2 to 4.7 mV/us; their own long runs were
  not made. The model bench's open-loop start (note 38) was not corrected for note 36's
  clkgen. Checked after the clean-clone CI run of 2fc6409 (`signoff sim
  signoff/gaterail.toml model --corner C` on that tree with the open-loop deck run to 3 us
  and its mean over the last 0.5 us, a scratch copy, not committed): vout_ol 4.39612 /
  3.92578 / 4.78123 V at tt / ss_cold / ff_hot against that CI's 30-cycle 4.39528 /
  3.92452 / 4.77947 V: 0.8, 1.3 and 1.8 mV low, over the 1 mV that the architecture names
  for vout_mean. vout_ol is printed beside the model (63 to 81 mV above it) and no row
  reads it; the start is not re-fitted yet.

### 47. The controller's event-driven view in the benches that measure no supply current
- What: headroom, startup, startup_cut, short and the trim bench's count runs
  (benches/trim_run.sp) take the controller's event-driven view (note 31) by including
  benches/macro_sources_ev.inc; regulation and the model bench's decks keep
  benches/macro_sources.inc, the controller as transistors, since they read idd and
  efficiency, and the view leaves out the controller's own supply current. So does the trim
  bench's fallback, benches/regulation.sp. The two fixtures take the macro's pins and
  sources from one file, benches/macro_pins.inc, and differ in the controller's include
  alone. No deck on the event view reads a node inside the controller: tests/test_ctrl_ev.py
  expands each deck's includes and checks it. The start-up decks' released power-on reset
  (benches/por_released.inc) sets nodes of the power-on reset block, not the controller's. The
  power-up deck (.ic on the controller's storage cells) and the power-on reset bench include
  the transistor view themselves and keep it.
- Held against the transistor view (this round; gear, as signed off; `signoff sim
  signoff/gaterail.toml BENCH --corner C --samples 0 -j 1`, the event view on the tree of
  0b63b7d, whose later commits change comments, tests and tools/cost_table.py alone, and the
  transistor view on an unpacked copy of 42bbf3a, the tree before it; the trim reference with
  `--at vdd=1.08 --at temp=0`, the one point that it ran):

| bench, corner | figure | transistor view | event view | difference |
|---|---|---|---|---|
| headroom, ss_cold (both at once) | vout_margin | 0.929429 V | 0.929480 V | +0.05 mV |
| | vgs_s1..s5 | 1.72125, 1.56774, 1.57398, 1.56964, 1.68584 V | 1.72154, 1.56776, 1.57428, 1.56966, 1.68611 V | +0.3 mV at most |
| | hv_vmax / lv_vmax | 2.073521 / 1.205238 V | 2.073530 / 1.205212 V | +0.01 / -0.03 mV |
| trim, tt: the untrimmed run (1.2 V, 27 C, code 8) | vout_untrimmed, code | 2.998356 V, 8 | 2.998742 V, 8 | +0.39 mV |
| trim, tt, 1.08 V, 0 C: the trimmed run | vout_mean, code | 2.995037 V, 8 | 2.995041 V, 8 | +0.004 mV |
| | ripple_pp (not read by the bench) | 49.081 mV | 49.081 mV | 0 |
| | idd / efficiency (not read) | 0.33975 mA / 41.102 % | 0.33695 mA / 41.444 % | -2.8 uA / +0.34 points |
| startup, ss_cold | t_settle / hv_vmax | 7.16 us / 2.23 V (CI 5c42d9c, see below) | 7.1643 us / 2.2275 V | within the digits recorded |
| | lv_vmax, overshoot, vb_min_boosting | - | 1.2164 V, 32.05 mV, 1.9190 V | no reference |
| startup_cut, ff_hot | hv_vmax / lv_vmax | - (run not ended, see below) | 2.9927 / 1.4180 V | no reference |
| | vgs_s5_max, vox_mb5_max, vb_min_boosting | - | 2.5155, 2.7022, 2.3424 V | no reference |
| | vb_end / vout_end, hv_peak_lead | - | 2.4108 / 1.5904 V, 2.219 us | no reference |

  Where both views ran, every figure that these benches read is within the levers' tolerances
  (architecture, section Simulation cost). The transistor view's start-up at ss_cold and cut
  start-up at ff_hot on 42bbf3a did not end within signoff's time-outs (80 and 30 minutes;
  load 7 to 15 on 8 cores). The start-up is set beside CI 5c42d9c (gear), as the README
  records it (section Results), whose circuit is 42bbf3a's (the commits between change
  documents, a comment in the RTL and the layout script's code, not the drawn shapes: commit
  f674101 records an empty XOR of the two drawn cores), to three digits only; the cut start-up
  has no reference. The untrimmed count run ended at 1.780 us in the event view and at 2.029
  us in the transistor view (the fifth resume edge after 0.525 us): the two loops skipped in a
  different order after settling, and the window that benches/limit_cycle.inc reads differs
  (ripple_pp 70.2 against 63.5 mV there, which the trim bench does not read); its mean is 0.39
  mV apart. The trimmed run at 1.08 V, 0 C kept the same order (the same end to 0.02 ns, the
  same ripple). Its idd and efficiency show why regulation keeps the transistor view: the
  controller's own current there is 2.8 uA, and the efficiency moves by 0.34 points, over the
  0.3 points that the levers may move it.
- The trim bench at tt in the event view, whole (`signoff sim signoff/gaterail.toml trim
  --corner tt -j 1`, tree of 0b63b7d): code 8 everywhere; the untrimmed run 2.99874 V; the
  trimmed runs 2.99504 V (1.08 V, 0 C; -0.165 %), 3.00714 V (1.32 V, 0 C; +0.238 %),
  2.99462 V (1.08 V, 100 C; -0.179 %) and 3.00978 V (1.32 V, 100 C; +0.326 %); samples 1 to
  8 (one run each, at code 8 at the trim point) 3.00311, 3.00183, 2.99994, 3.00633, 2.99296,
  3.00011, 3.01205 and 2.99472 V (sigma 6.1 mV). Its 12 runs and 16 decks: 634.4 clock
  cycles, 487 time points, 183 rejected and 2446 Newton iterations a cycle, 8568.5 s of
  transient analysis (13.5 s a cycle) and 8647 s from first start to last end, one deck at
  a time on the shared machine; no transistor-view run of this round can be set beside the
  whole, and CI 2fc6409's 3928 s for the trim bench at tt were trapezoidal, on an older tree
  and a less loaded machine.
- Numerics: no run printed "time reversal", "XSPICE time is behind vtime" or "timestep too
  small" (the short's up to its time-out), and no trim run was retried or fell back; every
  event-view run printed "Override trtol to 7 for xspice 'A' devices". In the event view's
  headroom runs, its start-up and the trimmed run at tt, 1.32 V, 100 C ngspice counted one
  time point more than accepted plus rejected: a converged step that went past an event's
  breakpoint, taken back to it, which ngspice counts as a time point but neither accepted nor
  rejected (its dctran.c, "Force backup if temporary breakpoint is < current time").
  tools/cost_table.py refused those logs; it now allows such a surplus in a log that names
  XSPICE devices, and nowhere else.
- Cost, from each run's rusage (benches/profile.inc; transient seconds as ngspice counts
  them; accepted time points, rejected and Newton iterations a cycle):

| run | cycles | points a cycle | rejected a cycle | iterations a cycle | transistor view | event view | speed-up |
|---|---|---|---|---|---|---|---|
| headroom, ss_cold, both at once | 22 | 663 / 659 | 284 / 282 | 3585 / 3538 | 789.2 s | 426.8 s | 1.85 |
| trim, tt, untrimmed run | 40.6 / 35.6 | 486 / 487 | 182 / 183 | 2451 / 2449 | 990.7 s, 24.4 s a cycle | 363.7 s, 10.2 s a cycle | (2.4) |
| trim, tt, 1.08 V, 0 C, trimmed run | 43.6 | 544 / 540 | 218 / 214 | 2831 / 2786 | 1265.7 s | 555.7 s | (2.3) |
| startup, ss_cold | 191.6 | - / 695 | - / 301 | - / 3735 | not ended in 80 min | 3445.9 s, 18.0 s a cycle | - |
| startup_cut, ff_hot | 50 | - / 703 | - / 287 | - / 3622 | not ended in 30 min | 1212.5 s, 24.3 s a cycle | - |

  The views take the same time points and iterations a cycle (within 0.7 and 1.6 %); each
  iteration costs less in the event view. Only the two headroom runs ran side by side: 1.85 is
  the figure to budget with. The others ran at different times on a machine shared with other
  simulations (load 5 to 15 on 8 cores), and the figures in brackets mix the views' cost with
  the load: the event view's headroom run alone, earlier, took 314.2 s, the same run 426.8 s
  beside its reference. Gear (note 45) costs more a cycle than the trapezoidal integration of
  CI 2fc6409: the headroom run at ss_cold took 475 time points a cycle there, 663 here.
- Not run: the short at tt (the event view's run reached signoff's 40-minute time-out,
  with no ngspice error in its log up to there, and gave no figure; its transistor view was
  not started); the transistor view's start-up at ss_cold and cut start-up at ff_hot to
  their end (above); the trim reference at the other three points and at the eight
  samples; the headroom bench's 16 mismatch samples in either view; the other corners; and
  the tenth-step reference that the architecture asks a lever to be held against: the views
  are compared at the benches' own step, as in note 31.

### 48. Runs ended at their time-outs; a run stopped on its time step at the power-on reset's PNP
- Seen: the CI of 42bbf3a on record (the tree of CI 5c42d9c with documents, comments and the
  layout script's hv_mos refactor) ended after 5429 s with gaterail SIGNOFF FAIL, its spec
  check failed on an item that the pending list does not hold; only the output's last lines
  were kept, so the item is not known. A clean-clone run of the same tree here (`.ci/run`,
  empty HOME, CI=true), on a machine shared with two other work trees' simulations (load 11
  to 12 on eight cores), was ended by hand after 35 minutes: its three regulation runs, started
  at 05:45:37, were ended by the sign-off at their 30-minute time-out (the next queued runs
  started at 06:15:40), with no figure.
- This machine's cores are slower: the comparator bench at tt (`signoff sim
  signoff/gaterail.toml comparator --corner tt`, tree of 42bbf3a, load about 7 on eight
  cores) took 30.8 s of transient analysis for 59,574 Newton iterations (0.52 ms each),
  against 10.5 s for about 54,500 in CI 2fc6409 (0.19 ms); the regulation bench at tt took
  1484 s for 147,416 iterations (10 ms each; 29,188 accepted and 11,032 rejected time points),
  against 286 s for 114,120 in CI 2fc6409 (trapezoidal, before the power-on reset and the
  larger controller). The short bench at ff_hot on the tree with XME (note 46) ended at its
  40-minute time-out.
- And the trim bench's own clock: tools/trim_bench.py ended any ngspice run after 1500 s
  as hung. In the clean-clone CI of 7d4c160 here (the event view, XME), the point ss_cold,
  1.08 V, 0 C printed "trim bench: error: untrimmed_full: ngspice ran longer than 1500 s":
  its untrimmed count run and then its 60-cycle fallback each passed 1500 s on the loaded
  machine, and the point gave no figure; the model bench, which runs its decks through the
  same function, printed "model bench: error: macro: ngspice ran longer than 1500 s" at all
  three corners (its 60-cycle macro run in regulation, controller as transistors), so the
  model rows gave no figure either. A count run that passes 1500 s falls back as one
  that stops on its time step does (CI 5c42d9c's two fallbacks were time-step stops at node
  vref, README, section CI), and on a slower machine the fallback can pass it too, while the
  model bench's macro run has no fallback at all: the failed item of the CI on record (5429 s
  against CI 5c42d9c's 5036 s) may have been one of these (not known). That limit in seconds was the
  bench's own, against the project's rule that runs end on counts.
- Fix: `patience = 3` in signoff/gaterail.toml multiplies every run's time-out by three, and
  the trim bench (and with it the model bench) no longer ends a run on a clock: each deck stops on its own count or at
  its .tran stop time, and the sign-off's time-out for the whole command (60 minutes times
  three) guards a run that hangs. The point again with the bench so changed (`signoff sim
  signoff/gaterail.toml trim --corner ss_cold --at vdd=1.08 --at temp=0`, tree of 947c20a,
  the event view as in that CI; its mismatch samples were ended by hand to free the cores,
  so the run's trim_mismatch row has no figure): the untrimmed count run 3.00299 V, code 8,
  the trimmed run 2.9972 V (-0.09 %), no fallback, 922 and 947 s of transient analysis
  beside the CI's runs.
- Also seen, this round: the short bench at tt on the tree with XME (`signoff sim
  signoff/gaterail.toml short --corner tt`) stopped at 2.525 us, in the recovery, on
  "timestep too small" with trouble at the power-on reset's PNP (xdut.xpor.xqr); a copy of
  its deck with gmin = 1e-10 stopped at 0.875 us at node ck. The same kind of stop as note 45
  (nodes ck and vref, and the diagnosis there in which removing the PNP let the run through).
  The same bench again on the tree of ba0fd37 (the deck and cells identical to that run's but
  for comments; `signoff sim signoff/gaterail.toml short --corner tt`) stopped at the same
  2.52541 us at the same device, after 4113 s of transient analysis: the stop repeats.
  A copy with rshunt = 1e12 was ended by hand after some 30 minutes to free its core, before
  any figure. Cause not known; a run that stops is a failed run in the sign-off, and no macro
  bench retries one (the trim bench's fallback to its 60-cycle deck is the one exception,
  note 37). The event view (note 47) changes the runs' numerics too: none of its runs in
  note 47 stopped on a time step.

### 49. The event view's co-simulation erred in four runs of the CI; only the trim bench keeps it
- Seen: the clean-clone CI of 7d4c160 here (note 47's view in headroom, startup,
  startup_cut, short and the trim bench's count runs; gear): "Error: time reversal
  (1.76...e-07 -> 1.76...e-07) in Icarus Shim VPI!" at 176.07 to 176.33 ns, the clock edge at
  which the synchroniser releases BOOSTEN, in headroom at ss_cold, samples 1, 11 and 13 (of
  16), and in the short at ss_cold; the 20 trim runs printed no such line (their logs read
  before the CI's end). An ngspice error voids a run in the sign-off, so the headroom row
  (mean - 3 sigma of the samples) and the short's rows at ss_cold give no figure in that CI.
  It is the failure of note 31, there under trapezoidal integration: ngspice takes back a
  step that Icarus has already passed, which d_cosim cannot undo. Note 47's runs under gear
  (headroom at ss_cold twice, nominal; startup; startup_cut; the trim bench) did not show it;
  the CI's mismatch samples and the short at ss_cold did.
- Fix: headroom, startup, startup_cut and short go back to the controller as transistors
  (benches/macro_sources.inc), as in CI 5c42d9c. The trim bench's count runs keep the event
  view: a count run that fails in any way, an ngspice error among them, falls back to the
  60-cycle regulation deck with the controller as transistors (tools/trim_bench.py,
  run_counted), and the bench prints the fallbacks. No run of the new split has been made
  here: the decks are those of CI 5c42d9c (headroom, the start-ups, the short, with XME
  since note 46) and of this CI (the trim runs).
- Cost: the trim bench was half of the transient analysis in CI 2fc6409; at the speed-up of
  note 47 (1.85) the trim bench's count runs save some 45 % of their time, the others none.

### 50. The controller's event-driven view in XSPICE's own digital models
- Why: the co-simulation of notes 31, 47 and 49 (d_cosim with Icarus) cannot go back when
  ngspice rejects a step that Icarus has already passed ("time reversal", note 49), and an
  ngspice error voids a run in the sign-off. XSPICE's own digital models run as events
  inside ngspice's time loop, which backs them up with a rejected analog step.
- What: tools/ctrl_xspice.py writes build/ctrl/gaterail_ctrl_ev.sp (`make`) from Yosys's
  JSON of the synthesised netlist (build/ctrl/gaterail_ctrl_syn.json, read with the kit's
  typical Liberty as black boxes: each cell's pin directions and input capacitances). Each
  of the 22 logic cells becomes one or two primitives (dfrbpq_1 a d_dff on an inverted
  reset, dlhq_1 a d_dlatch, o21ai_1 a d_or and a d_nand, nor2b_1 a d_nor with an inverted
  input, tiehi a d_pullup, ...); the clock gate and six sg13g2_buf_1 stay transistors with
  the bridges, input loads, ports and ctrl_liberty line of the old view. The generator
  refuses a cell that it does not map, a missing or garbled input, an open pin, a constant
  on a pin and ports other than the Makefile's CTRL_PORTS. rtl/gaterail_ctrl_cosim.sv,
  its template and the three Icarus compiles are gone; the logic bench and the reset test
  still run the netlist in Icarus.
- Timing: each signal that leaves for the analog side passes a delay set so that the time
  from the input's midpoint to the output's is the kit's Liberty figure at the corner that
  ctrl_liberty names (the table in the generated file's header): the figure less half the
  bridge's edge, less the primitives' least delays on the path (1 ps each, 2 ps a flip-flop
  or latch) and, at a port, less the output buffer's own delay (sg13g2_buf_1 A->X at
  0.0186 ns into 2.3 fF: 54 and 56 ps typical). READY and BOOSTEN fall on the reset through
  the and2 and RESET_B->Q (0.389 and 0.396 ns typical), apart from their CLK->Q fall (0.202
  and 0.209 ns), by their flip-flops' own reset delay.
- Seen while building it (this round; tree of 6d66567 to 0b4c3c5): (1) the per-corner
  figures as .param lines in the branches of an .if: ngspice took the last branch's value at
  every corner; BOOSTEN left 149 ps after the clock at 1.08, 1.2 and 1.32 V in
  tests/test_ctrl_ev.py's deck (wanted 318, 214 and 148 ps). Fix: the figures in .model
  lines in the branches, which ngspice does select (338, 234 and 149 ps then, at the
  bridge's output, the bridge into the logic seeing the clock up to a step late). The co-simulation's view had the same
  fault in its bridges' edge (ctrl_edge: 33 ps at every corner; a run by hand at 1.08 V read
  26.4 ps from 10 to 90 %). (2) With the figure taken to the output buffer's input, as in
  the co-simulation's view, the ports lagged the transistor view by 68 to 72 ps at tt
  (the controller-alone deck of tests/test_ctrl_ev.py, then at 20 MHz): the buffer's delay on top of the cell's, which
  the figure already holds. Fix: the buffer's own delay taken off; the buffer's and the
  flip-flop's delays grow alike with load (2.9 and 2.5 ps/fF), so a port's timing follows
  its load. (3) One fall delay could not give READY both its fall at the count's end
  (CLK->Q) and on the reset (the and2 and RESET_B->Q), 0.19 ns apart at typical. Fix: the
  flip-flop's reset delay. (4) The Liberty's path for the fall on the reset is 40 to 55 ps
  slower than the kit's netlist in the test deck (READY 334 ps after POR_N with the clock
  low, 347 ps with it high, against 388 ps in the view): kept, the Liberty's, since no bench
  times that edge; the test allows for it.
- Held, the controller alone (tests/test_ctrl_ev.py, the views deck at 100 MHz, tree of
  cdf4dc0): every output's edges in the same cycles as the transistor view; at tt the T bits
  16 to 19 ps late, BOOSTEN and READY at a clock edge 10 to 14 ps late, CLKG 2 to 4 ps
  early, the falls on the reset 56 ps late; at ss (1.08 V, 125 C) 19 to 21, 13 to 20, 3 to
  5 and 69 to 70 ps. Each transistor-view run there costs some 90 s (17,500 Newton
  iterations at 5 ms on the loaded machine), so the test takes some 4 minutes.
- Held in the macro, side by side (`signoff sim signoff/gaterail.toml BENCH --corner C`,
  each view in its own copy of the tree, the event view's copy with the bench's deck on
  benches/macro_sources_ev.inc; headroom with `--samples 0`; the event view of 0b4c3c5,
  the final one; the transistor view's copy is of 6d66567, whose circuit and transistor
  view are main's. The headroom pair that ran side by side had the event view of 6d66567,
  before (2) to (4) (BOOSTEN's rise at the start 54 ps later, no fall in the run): vout_margin
  0.927843 V, |Vgs| within 0.12 mV and stress within 0.02 mV of the transistor view; the
  cost rows are that pair's; the final view's run, beside other runs, took 401.4 s):

| bench, corner | figure | transistor view | event view | difference |
|---|---|---|---|---|
| headroom, ss_cold | vout_margin | 0.927876 V | 0.927870 V | -0.006 mV |
| | vgs_s1..s5 | 1.721329, 1.567327, 1.574086, 1.569335, 1.677433 V | 1.721006, 1.567304, 1.573905, 1.569311, 1.677333 V | -0.32 mV at most (s1) |
| | hv_vmax / lv_vmax | 2.071388 / 1.205239 V | 2.071353 / 1.205218 V | -0.04 / -0.02 mV |
| startup_cut, tt | hv_vmax / lv_vmax | 2.593920 / 1.309492 V | 2.593914 / 1.310213 V | -0.006 / +0.72 mV |
| | vb_end / vout_end | 2.224627 / 1.580864 V | 2.224588 / 1.580856 V | -0.04 / -0.008 mV |
| | vgs_s5_max, vb_min_boosting, hv_peak_lead | 2.262138, 2.163560 V, 2.21685 us | 2.262172, 2.163511 V, 2.21686 us | +0.03, -0.05 mV, +0.01 ns |

| run | transient s (transistor / event) | Newton iterations | accepted / rejected points | speed-up |
|---|---|---|---|---|
| headroom, ss_cold, side by side | 690.3 / 359.2 | 78,851 / 77,521 | 14,560 / 6,162; 14,435 / 6,183 | 1.92 |
| startup_cut, tt, side by side | 1881.2 / 955.2 | 192,474 / 189,967 | 36,317 / 15,142; 36,048 / 15,191 | 1.97 |

  The trim bench's count run at tt, 1.2 V, 27 C, code 8 (`signoff sim
  signoff/gaterail.toml trim --corner tt --samples 0 --at vdd=1.2 --at temp=27`, view of
  0b4c3c5; the bench then ran the same circuit again as its trimmed run, its header
  writing the temperature as 27.0, and that run was ended by hand): vout_mean 2.999925 V,
  +1.4 mV from the regulation bench's 2.9985 V at tt in CI 7d4c160 (a 60-cycle run, the
  controller as transistors, an older tree); 543.6 s, 97,595 Newton iterations, 19,501
  accepted and 7,311 rejected points, no fallback. The same count run with the controller
  as transistors (the transistor view's copy, benches/trim_run.sp on
  benches/macro_sources.inc, the same command; its trimmed run ended by hand as well):
  2.998201 V, so the views are 1.72 mV apart, over the 1 mV that the levers allow
  vout_mean; over the same window (0.6782 to 2.0281 us in both, five skips counted, ripple
  63.0 and 63.1 mV), so not note 47's different skip order; lc_idd 325.1 against 328.3 uA
  (the controller's own current, which the view leaves out). Cause not found; 1046.2 s,
  99,766 iterations, 19,739 accepted and 7,437 rejected points, not side by side. The trim
  bench's count runs have taken the event view since note 47.
  The short at tt (`signoff sim signoff/gaterail.toml short --corner tt`, its deck on the
  event view of 0b4c3c5), which with the controller as transistors stops on "timestep too
  small" at 2.525 us (note 48): ran through; hv_vmax 3.0877 V, lv_vmax 1.3298 V, recovered
  = 1, t_recover_us 5.229, ready_end = 1; 2541.0 s, 472,063 Newton iterations, 89,479
  accepted and 37,832 rejected points. No transistor-view figure to set beside it.
- The short at ss_cold and ff_hot, after these (`signoff sim signoff/gaterail.toml short
  --corner C`, the event view of 0b4c3c5 with benches/short.sp on it, beside one or two other
  runs): both ran through; ss_cold hv_vmax 2.8933 V (S4, IN-OUT), lv_vmax 1.2149 V,
  recovered = 1, t_recover_us 6.779, 3184.0 s; ff_hot hv_vmax 3.2216 V (S4, IN-OUT),
  lv_vmax 1.4061 V, recovered = 1, t_recover_us 4.679, 2100.4 s; READY low after the short
  and high at the end at both. With the tt run above, every row of the short met at the
  three corners in these runs; the short's row comes off the pending list.
- Numerics: no run printed "time reversal", "behind vtime" or "timestep too small"; every
  event-view run printed "Override trtol to 7 for xspice 'A' devices". Each run, in both
  views, printed one "Warning: redefinition of .subckt" of a kit cell (sg13g2_buf_1 in the
  event view, sg13g2_inv_1 in the transistor view), defined both in the cells file that
  signoff writes and in the kit's cell netlist that the fixture includes; ngspice keeps
  the first. The event view's short and count run (the decks on
  benches/regulation_fixture.inc) also printed 30 "OSDI(debug) ... voltage is greater than
  specified by vmax" warnings on the kit's resistors (clkgen's, the comparator's, VREF's),
  all before the transient's first point; the transistor view's count run printed none,
  and neither view's headroom or startup_cut run any. Not looked into; the runs' figures
  are above.
- Not run: the whole start-up (startup at ss_cold) in either view; headroom's 16 mismatch
  samples, where note 49's co-simulation erred; the short at ss_cold and ff_hot; the other
  corners; a whole CI on the new split; and the tenth-step reference that the architecture
  asks a lever to be held against: the views are compared at the benches' own step.
- Taken: headroom, startup, startup_cut and short include benches/macro_sources_ev.inc
  again, beside the trim bench's count runs; regulation and the model bench keep the
  transistor view (tests/test_ctrl_ev.py, FIXTURES).

### 51. Where a macro run's time goes on this machine
- Run: the regulation deck at tt as CI 7d4c160 wrote it (controller as transistors, core
  extracted, gear), cut to 0.4 us (8 clock cycles), alone on the eight-core machine of
  notes 48 to 50, under `perf record`: 153.3 s of transient analysis for 18,850 Newton
  iterations (8.1 ms each), 5,138 time points of which 1,392 rejected (642 a cycle).
- Profile: the PSP model's evaluation (psp103.osdi, eval_0) 48 % of the samples, the maths
  library's pow, log and exp under it some 15 %, its Jacobian and right-hand-side loads 8 %,
  the rhigh and rppd model (r3_cmc.osdi) under 1 %; the rest is ngspice itself (the sparse
  solver, "SPARSE 1.3" in the log, among it).
- So the time of a macro run goes with the count of MOS instances times the Newton
  iterations: the controller as transistors is 370 of the macro's some 670 MOS devices and
  the extracted core's, which is why the event view (note 50) halves a run. The same run
  beside seven others in the CI took more than twice as long an iteration (CI 7d4c160:
  regulation at tt, 2585 s for 147,610 iterations, 17.5 ms each).

## Power-on reset

### 41. The power-on reset on fast ramps and dips (DR22)
- The block (circuits/por.sp) and its bench (benches/por.sp, rows por_* at every corner).
  Where the logic stops: a scratch deck with run 5's fixture (not committed), swept by
  hand at 0.5 to 0.95 V: the controller's cells and the comparator work down to 0.65 V at
  ss_cold and 0.6 V at tt and ff_hot, not at 0.6, 0.5 and 0.5 V (at ff_hot the comparator
  fails at 0.5 V, the cells still work). A threshold of an NMOS Vgs over a resistor ratio
  was not taken: Vgs at 100 nA is 0.10 V at ff_hot and 0.28 V at ss_cold (scratch
  operating points), a spread the ratio multiplies past that window. The threshold is a
  PNP's VBE plus 1.70 x n Ut ln 8 from a weak-inversion pair.
- Seen 1: with the three current sinks' gates (some 0.4 pF) on VE, VE lagged VD by up to
  60 mV on the 10 us ramp, the detector passed as valid from VDD near 0.2 V, and PORN rose
  at 0.51 V (ramp_ok_r10us 0; `signoff sim signoff/gaterail.toml por --corner tt`, this
  round, tree of cbdc43e plus the block at that state). A bias from a second PNP on a long
  PMOS unloaded VE, but its node lagged the ramps (0.25 V at VDD 0.64 V on a 30 us ramp,
  scratch deck) and the starved sinks let Y float up; not taken.
- Seen 2: the delay cap from D to VDD (D high = reset, an inverter out): a dip from 1.2 V
  to 0.69 V in 100 ns coupled D to -0.48 V, and PORN stayed at VDD through the 1 us dip
  (rearm_ok 0, same command, tt). Fix: D low = reset, CD to VSS, Z = not Y from a kit
  inverter, MND empties CD, the kit buffer drives PORN; PORN now falls 0.14 to 0.48 us
  into a dip to 0.6 V (scratch runs at the three corners), and D needs RD x CD of steady validity, so a ramp cannot release it early.
- Seen 3: the sinks with their gates on VDD (l = 160 to 320 um to keep them near 0.1 uA):
  their channel charge followed the supply. At ff_hot on the 10 us ramp Y followed VDD and
  PORN rose at 0.48 V (same command, ff_hot); on a step of VDD from 0.6 V to 1.2 V the tail
  node S jumped to 3.9 V and the run stopped on "timestep too small" at the PNP (scratch
  deck). Fix: all three sinks on VE, l 40 and 80 um (12 um2 of gate on VE, whose lag stays
  under the 85 mV step on a 10 us ramp), and CY (20 fF) on Y against its coupling to VDD.
- Seen 4: with the second stage's sink as strong as the tail, the second stage and not the
  pair set the re-arm point: 22 to 42 mV of hysteresis (same command, each corner). Fix:
  MN2 at half the current (l 80 um): 43 to 58 mV.
- Now (`signoff sim signoff/gaterail.toml por --corner C`, this round, tree of ca49aa0;
  the block's comments changed after it, not its devices), every row met:

  | corner | v_release | v_rearm | hysteresis | t_delay | idd at 1.2 V | idd at the corner's VDD |
  |---|---|---|---|---|---|---|
  | tt | 0.867 V | 0.822 V | 44.9 mV | 1.87 us | 650 nA | 650 nA (1.2 V) |
  | ss_cold | 0.910 V | 0.867 V | 43.2 mV | 2.62 us | 560 nA | 513 nA (1.08 V) |
  | ff_hot | 0.754 V | 0.696 V | 57.6 mV | 1.28 us | 749 nA | 832 nA (1.32 V) |

  The 10 us ramp releases at 1.15 / 1.20 / 0.94 V, the 1 us ramp at 1.2 V (its end).
  Cost: 19.6 / 19.7 / 18.8 s of transient analysis, 45 / 48 / 43 s wall a corner.
  Not sign-off corners, the same deck with the header changed by hand (scratch, not
  committed): fast devices and passives at 0 C, 1.08 V: v_release 0.905 V, idd 957 nA at
  1.2 V (the highest seen); slow at 100 C, 1.08 V: 0.761 V; every figure met there. Three
  mismatch samples at tt (`--samples 3`): v_release 0.859 to 0.867 V, hysteresis 39 to
  47 mV, every row met; no more samples were run.
- Open: the macro does not use the block yet (gaterail.sp and the controller's reset input
  are another change); no macro bench with EN high while VDD ramps was run.

### 43. The power-on reset in the macro: the start-up benches' uic start, and the cost
- Seen: with the block wired in (circuits/gaterail.sp, PORN into the controller's por_n),
  the start-up benches' uic start (every node at 0 V, VDD already at its level) is, to the
  block, a VDD step from 0 V: it holds the controller in reset for its release delay (1.3 to
  2.6 us), so the start-up from EN would begin some 2 us late and the cut run (2.5 us) would
  show little of it. A scratch run of the block alone from uic (5 us, tt, ss_cold, ff_hot)
  with only its named nodes started at the released levels still went through a reset:
  the kit's cap_cmim is a 55 mOhm resistor into its capacitor, whose inner node uic leaves
  at 0 V, and it pulled D and Y down at once (PORN's least 0.0 V, a new release at 2.4 us at
  ss_cold).
- Fix: benches/por_released.inc starts the block released in the start-up benches (VDD has
  long been up when EN rises, the tile's usual sequence; the power-up with EN high is
  benches/powerup.sp): its nodes at the block's operating point at 1.2 V, tt, and the caps'
  inner plates too. The same scratch run then kept PORN at VDD throughout at all three
  corners (least 1.200, 1.080, 1.320 V). The cut run at tt on the merged tree (`signoff sim
  signoff/gaterail.toml startup_cut --corner tt`, tree of 17a8906, before the short clamps):
  hv_vmax 2.993 V, vb_end 2.241 V, vout_end 1.444 V (CI 2fc6409: 2.99, 2.24, 1.44 V).
- Cost: the controller is 23 cells, 370 transistors (12 cells, 208 before: the reset input
  and READY's 4-bit count, note 42 and the controller's RTL) and the block 17 MOS, a PNP, 4
  rhigh and 2 caps. The regulation bench at tt on the same tree: 405 s of transient
  analysis for 115,768 Newton iterations (3.5 ms each), against 286 s for 114,120 in CI
  2fc6409 (2.5 ms), with some seven simulations on the machine in both: about 40 % more a
  time point in every macro bench. Figures unchanged at tt: vout_mean 2.9989 V, ripple_pp
  64.33 mV, hv 2.336 V, lv 1.305 V; efficiency 37.68 % (38.0 %) and idd 0.3327 mA (0.330 mA),
  the block's 0.65 uA and the count's flip-flops.
- The power-up run (benches/powerup.sp, `make powerup`) at ff_hot with the sign-off's
  trapezoidal integration stopped at 9.10 us (VDD 1.20 V on its ramp, the pump starting)
  on "timestep too small" at node vref, the node where the trimmed run at tt, 1.32 V,
  100 C stops too (note 37), cause not known; the power-up deck runs with gear (outside CI).

## Faults at the output

### 44. An output short put 4.19 V across S4 at ff_hot (DR23); the mend, and a second path at tt and ss_cold (unmet)
- Bench: benches/short.sp (new): the regulation bench's circuit (code 8, 50 uA into 200 pF,
  precharged near regulation), VOUT shorted to VSS through 10 Ohm from 0.5 to 0.7 us (four
  cycles), stopped at the first resume edge after the release (one `stop when`, benches/
  count_run.inc), hard bound 12.5 us after the release. Rows short_hv_stress (3.3 V),
  short_lv_stress (1.45 V), short_recovered, short_recovery_time (12 us: the plan's start-up
  target at ss_cold, half the specification's 25 us; a recovery is a start-up from a charged
  boost rail) at every corner.
- Seen (`signoff sim signoff/gaterail.toml short --corner ff_hot`, this round, tree of
  cbdc43e plus the bench; core extracted): hv_vmax 4.192 V, S4 between IN and OUT (N3 - N4),
  at 0.630 us, the short's second cycle; 3.359 V in its first (0.581 us); 3.387 V after the
  release (0.731 us, the same pair: VOUT is still near 0 V); 2.768 V in regulation before
  the short. lv_vmax 1.403 V, VOUT's least -1.4 mV, back in regulation 5.18 us after the
  release, READY high throughout. 120.6 cycles, 783 s of transient analysis, 13.1 minutes.
  A copy of that run's deck writing waveforms to 1.2 us (scratch, not committed): in the
  second cycle G5 lands at VOUT = 0 V and BST1 takes it to -1.81 V; S5 drains N4 into the
  short; PHI2's fall takes N4 to -1.30 V while N3 rises to 2.92 V with PHI1.
- Cause: N3 - N4 at S4's window is N3's high less N4's low. With the output shorted, N4's
  low is (N4 at the end of S5's window) - VDD, and S5, boosted below ground, ends its
  window with N4 at VOUT = 0 V. N3 keeps its regulated high (3.40 V at ff_hot) for the
  first cycles. N4's low must stay above about 0.1 V for 3.3 V, and above 0.3 V for 3.1 V.
- Attempts, each a copy of the ff_hot run above with devices added to the extracted core's
  netlist (no layout, scratch, not committed):
  1. XMC, an hv NMOS diode from VDD to G5 (drain and gate on VDD): G5 stays above VDD - Vtn
     (0.70 V at ff_hot and 1 uA, 0.50 V tt, 0.34 V ss_cold; a DC run of the device alone),
     so S5 stops once N4 is near G5 + |Vtp|. 10 um: hv_vmax 3.307 V (first cycle,
     0.580 us), 2.712 V after the release; 20 um: 3.275 V, 2.709 V. From the second cycle
     on N4 stays above 0.07 V. In the first cycle G5 still sits near its regulated low
     (1.19 V at ff_hot) and is coupled down to 0.85 V as VOUT falls, where XMC barely
     conducts: S5 leaves N4 at 1.42 V and PHI2's fall at 0.11 V, with N3 at 3.40 V.
  2. XMD alone, an hv NMOS diode from VDD to N4, 40 um (run to 1.2 us): 3.146 V in the
     short, 3.152 V in the first 0.5 us after the release. With S5 still boosted below
     ground, S5 and XMD conduct together from VDD into the short in each S5 window (the
     supply current was not measured). Not taken.
  3. Both (runs to 1.2 us): XMC 20 um with XMD 20 um 3.129 V, with XMD 40 um 3.049 V;
     XMC 10 um with XMD 40 um 3.060 V. Taken: XMC 10 um / 0.5 um, XMD 40 um / 0.5 um (8
     fingers) in circuits/pump_core.sp. They start to conduct below about 0.7 V at ff_hot;
     in regulation at ff_hot G5 stays above 1.18 V and N4 above 1.50 V (the waveform copy,
     0.1 to 0.5 us), and with VDD as their source they see Vgs = 0 there. Code 0 sets
     G5's low about 0.3 V lower (an estimate, not run).
- Drawn (layout/pump_core.py): east of S5's cell in a p+ ring of their own that shares S5's
  ring and the row's VSS strap; N4 and G5 are S5's IN and GB buses carried east; VDD comes
  from the node band's VDD segment on a Metal4 line between the band and the PHI2 strap.
  The core grows from 196.0 um x 233.8 um (45,832 um2) to 211.9 um x 233.8 um (49,549 um2).
  `signoff run signoff/pump_core.toml` (this round): SIGNOFF PASS, DRC clean, LVS match,
  the layout fault caught, core_open_loop 3.744 V (CI 2fc6409: 3.745 V at ss_cold); `make
  rules`: PASS.
- Runs with the drawn clamps (`signoff sim signoff/gaterail.toml BENCH --corner C`, this
  round, tree of 7a8a6ac; core extracted):

  | bench, corner | before (tree of cbdc43e) | with the clamps |
  |---|---|---|
  | short, ff_hot: hv_vmax (short / after release), lv_vmax | 4.192 (4.192 / 3.387), 1.403 V | 3.050 (3.050 / 2.830), 1.403 V |
  | short, ff_hot: t_recover_us | 5.18 us | 4.88 us |
  | regulation, ff_hot: vout_mean, ripple_pp, efficiency, idd | 3.0042 V, 63.95 mV, 33.345 %, 0.3418 mA | 3.0049 V, 64.79 mV, 33.282 %, 0.3377 mA |
  | regulation, ff_hot: hv_vmax, lv_vmax | 2.5545, 1.3963 V | 2.5515, 1.3964 V |
  | headroom, ss_cold, nominal (`--samples 0`): vout_margin | 0.93128 V | 0.92898 V |
  | headroom, ss_cold: \|Vgs\| S1 to S5 | 1.7224, 1.5698, 1.5755, 1.5715, 1.7238 V | 1.7209, 1.5680, 1.5739, 1.5699, 1.6859 V |
  | startup_cut, ff_hot: hv_vmax, S5's \|Vgs\|, vb_end, vout_end | 3.25 V (CI 2fc6409), 2.786 V (note 33), 2.43, 1.47 V | 2.993, 2.516, 2.411, 1.590 V |

  The "before" column is this round's run of the same bench on cbdc43e, except startup_cut
  (CI 2fc6409 and note 33, the same circuits). XMC loads G5: S5's |Vgs| at ss_cold falls
  38 mV (the row asks 1.5 V). In start-up XMC holds S5's gate above about 0.7 V, which
  lowers S5's |Vgs| and the start-up stress; XMD lifts N4 toward VDD - Vtn from the start,
  and VOUT is higher at the cut run's end. hv_clamp_vmax (the clamps' drain-source) 2.53 V
  at ff_hot. Their sources' junctions to the substrate reach 3.85 V at ff_hot (N4's pumped
  high, clamp_junction_vmax): above 3.3 V, as the n-wells of S4 and S5 already are (W5 up
  to 3.66 V in regulation at ff_hot); benches/stress.inc counts no junction of the
  switches either, so the figure is printed, not held by a row.
- Still unmet: the short bench at tt and ss_cold (the same tree): hv_vmax 3.612 V (tt) and
  3.496 V (ss_cold), S5 between IN and OUT (N4 - VOUT), at 0.508 and 0.511 us. At those
  corners 0.5 us falls in PHI1's half: S5 is off with G5 at 3.03 V (tt), VOUT falls to
  0.1 V in 7 ns, and PHI2's rise lifts N4 from 2.55 to 3.70 V before BST1 falls and S5
  conducts (about 2.5 ns later at tt): N4 - VOUT, the oxide of S5's gate-boost PMOS (gate
  N4, source VOUT) and MW2's see it. At ff_hot 0.5 us falls in S5's window. A short that
  begins in PHI1's half at ff_hot would meet N4's pumped high there, up to 3.85 V (not
  run). After the release: 2.663 V (tt), 2.418 V (ss_cold). lv 1.307 V, 1.215 V;
  recovery 5.43 us (tt), 6.93 us (ss_cold). Tried for it (scratch, tt, run to 0.8 us, not
  taken): an hv PMOS diode from G5 to VOUT in S5's well, 4 um: 3.446 V (G5 follows VOUT
  down only to VOUT + |Vtp| with the well's body effect, about 1.6 V, too late); an hv
  NMOS from G5 to VOUT with its gate on VDD, 4 um: 3.555 V. Either must drain N4 by some
  0.4 V through S5 in the 3 ns between VOUT's fall and PHI2's rise. The next candidates
  are a clamp between N4 and VOUT that conducts only above about 2.5 V, or a bench that
  places the short in PHI1's half at every corner so that its worst phase is held.
- Third attempt for that path (scratch, not committed: copies of the decks of `signoff sim
  signoff/gaterail.toml short --corner tt` and `regulation --corner tt`, tree of 444013c,
  devices added to the extracted core's netlist, not drawn): a clamp from N4 to VOUT of two
  diode-connected hv NMOS in series on the substrate, which their body effect keeps off in
  regulation (N4 - VOUT runs from -1.18 to +0.73 V there). Holding N4 - VOUT at 3.0 V means
  taking some 8 pF x 0.7 V = 5.6 pC in PHI2's 1 ns edge, 5 to 10 mA. DC at tt with the lower
  end at 0.1 V: one 10 um device 4.3 mA at 3.0 V but 82 uA at 0.9 V; two in series 0.68 mA
  at 3.0 V and 2 nA at 0.9 V; three 51 uA at 3.0 V (about 2 mm for 10 mA, dropped). With
  the short at 0.5 us (tt, run to 0.8 us): hv_vmax 3.612 V without it, 3.277 V with two of
  40 um, 3.084 V with two of 80 um (S5 IN-OUT at PHI2's rise, 0.507 us; N4 peaks at 3.70,
  3.42, 3.23 V); S4's N3 - N4 rises from 2.68 to 2.93 / 2.96 V, as the clamp leaves N4
  lower at PHI2's fall. Regulation at tt, gear (the trapezoidal run of the unchanged deck
  stopped on its time step, note 45): 2.9987 V, 64.14 mV, 37.73 %, 0.3320 mA unchanged, and
  2.9982 V, 63.77 mV, 37.70 %, 0.3321 mA with two of 80 um; the clamp's mean current 0.8 nA.
  Not taken yet: the upper device's gate sits on N4 over the substrate, about 3.7 V gate to
  body in regulation at tt, a pair the bench counts for the clamps (a PMOS stack in S5's
  well would avoid it, not run); not run at ss_cold and ff_hot (at ff_hot it pushes S4's
  path, 3.050 V, up), at mismatch or in start-up; not drawn. So the row stays unmet at tt
  and ss_cold after three recorded attempts, with this clamp the next step.
- Cost: 816 s (ff_hot, 115.6 cycles), 931 s (tt, 126.6), 1175 s (ss_cold, 156.6) of
  transient analysis, 2,922 s a CI against the budget's 12,000 s, which CI 2fc6409 already
  exceeded; 520 to 535 time points a cycle (regulation: 353), since the recovery pumps in
  every cycle.
- READY: at tt and ss_cold the short starts before the loop's first skip (about 0.48 and
  0.73 us), so READY is still low there (ready_short = 0) and rises at the first skip after
  the release; at ff_hot it stays high throughout (READY is sticky in this controller).
- The short at 1.0 us, with the power-on reset and READY as power good in the macro
  (`signoff sim signoff/gaterail.toml short --corner tt` and `ss_cold`, tree of 2bc9415, the
  short at 1.0 to 1.2 us; core extracted, clamps drawn): READY high when the short begins at
  both corners, still high through its four cycles (it falls 15 cycles after the last
  skip), low during the recovery (least -0.05 V at tt, -0.03 V at ss_cold) and high again at
  the end, after the first skip (ready_low_after 1, ready_end 1). hv_vmax 2.998 V at tt (the
  loop skipping, PHI2 held high and S5 on: N4 drains with VOUT) and 3.526 V at ss_cold (S5,
  N4 - VOUT, 1.011 us: a pumping cycle's PHI1 half again); lv 1.307, 1.206 V; recovery
  5.43, 6.93 us. The stress depends on the phase at which the short begins; the bench keeps
  0.5 us, the worst phase found at each corner, and so holds READY's fall at ff_hot alone
  (tt and ss_cold first skip after 0.5 us).
- Not run: the clamps at mismatch and at the crossings; codes 0 and 15; shorts of other
  lengths or starting in other phases; the datasheet's long runs.

### 46. The output short's path across S5 at tt and ss_cold: a PMOS diode from N4 to VOUT (DR23; the row not yet read on the bench)
- Seen (note 44; CI 5c42d9c, `signoff sim signoff/gaterail.toml short`, core extracted):
  hv_vmax 3.612 V at tt and 3.496 V at ss_cold against 3.3 V, across S5 (N4 - VOUT), in
  the short's first 10 ns: the short begins in PHI1's half, S5 is off with G5 left near
  the regulated VOUT (3.03 V at tt), VOUT falls to 0.1 V in 7 ns, and PHI2's rise lifts
  N4 from 2.55 to 3.70 V about 2.5 ns before BST1 boosts G5. S5 then conducts only once
  N4 is about |Vtp| above G5.
- Cause: nothing joins N4 to VOUT between PHI2's rise and S5's boost. The three attempts
  of note 44 act through G5 (a diode from G5 to VOUT, an NMOS from G5 to VOUT: 3.446 and
  3.555 V) or put a gate on N4 over the substrate (two hv NMOS diodes in series from N4
  to VOUT: 3.084 V at tt with 2 x 80 um, but about 3.7 V gate to body in regulation).
- Fourth attempt, taken: XME in circuits/pump_core.sp, a diode-connected hv PMOS from
  N4 to VOUT (source N4, gate and drain VOUT) with its body on S5's well W5, which S5's
  body-control pair holds at max(N4, VOUT). Every terminal stays between N4 and VOUT,
  so no oxide or junction of it sees more than |N4 - VOUT|, and VOUT's p+ cannot
  forward bias into an N4 well in PHI1's half. It conducts only from N4 to VOUT, the
  pumping direction, in parallel with S5: in regulation N4 - VOUT runs from -1.18 to
  +0.73 V (tt) and is positive only in S5's window, where S5 conducts the same way.
  - By hand: holding N4 - VOUT near 3.0 V takes C4's charge in PHI2's edge, 8 pF x
    about 0.6 V in 1 ns, some 5 mA. DC runs of one diode, 10 um / 0.5 um, source and
    body at 3.1 V (scratch): 1.0 mA at 2.5 V and 1.5 mA at 3.0 V across it at tt, 0.90
    and 1.34 mA at ss_cold, 1.02 and 1.52 mA at ff_hot; 6.7 uA at 0.73 V (tt). So 40 um
    (8 fingers of 5 um): 4 to 6 mA at 2.5 to 3.0 V, and 27 uA at 0.73 V in S5's window,
    charge that S5 would carry otherwise.
  - Runs (scratch, not committed: copies of the decks that `signoff sim
    signoff/gaterail.toml short --corner C` wrote on the tree of 42bbf3a, run to 0.8 us,
    XME added to the extracted core's netlist, not drawn; N4 - VOUT and S4's N3 - N4 are
    the largest from 0.5 us on):

    | corner | XME | N4 - VOUT (S5) | N3 - N4 (S4) | hv_vmax to 0.8 us |
    |---|---|---|---|---|
    | tt | none | 3.612 V (0.508 us) | 2.683 V | 3.612 V |
    | tt | 20 um | 2.958 V | 3.077 V (0.582 us) | 3.077 V |
    | tt | 40 um | 2.592 V (0.507 us) | 3.088 V (0.582 us) | 3.088 V |
    | ss_cold | 40 um | 2.265 V (0.511 us) | 2.896 V (0.536 us) | 2.896 V |
    | ff_hot | 20 um | 2.335 V | 3.212 V (0.581 us) | 3.212 V |
    | ff_hot | 40 um | 2.116 V | 3.222 V (0.581 us) | 3.222 V |

    In regulation before the short (0.1 to 0.5 us) hv_pre is unchanged (2.333 against
    2.335 V at tt) and N4 - VOUT keeps its -1.18 to +0.73 V.
  - The cost at S4: XME drains N4 down to about VOUT + 0.7 V before PHI2 falls (at
    ff_hot, 40 um: 0.69 V at 0.574 us; S5, its gate held near 0.79 V by XMC, stops near
    1.4 V), so PHI2's fall takes N4 to -0.43 V, and while XMD lifts it again PHI1's rise
    takes N3 to 3.38 V: 3.22 V across S4 at ff_hot against 3.05 V without XME, 78 mV
    inside 3.3 V. The width barely moves it (3.212 V at 20 um); 40 um was taken for its
    margin at tt (2.59 against 2.96 V). A stack of two diodes would stop near 2 |Vtp|
    and spare S4, but would need some four times the width for the same current (not
    run).
- Drawn (layout/pump_core.py, output_clamp): east of XMC and XMD, in an n-well of its
  own wired to W5, in a p+ ring that shares their ring's east side and the row's VSS
  line; N4 and VOUT are S5's IN and OUT buses carried east, W5 leaves S5's NW bus east of
  the cell, drops on Metal3 under the clamps' G5 bus and runs east on Metal2. The core
  grows from 211.9 um x 233.8 um (49,549 um2) to 230.2 um x 233.8 um (53,814 um2).
  `signoff run signoff/pump_core.toml` (tree of 06db694): SIGNOFF PASS, DRC clean, LVS
  match (39 devices), the layout fault caught, core_open_loop 3.749 V; `make rules`:
  PASS.
- Runs with XME drawn (tree of 06db694; core extracted):
  - `signoff sim signoff/gaterail.toml short --corner tt` (tree of 06db694): stopped at
    2.525 us, 1.83 us after the release and before the loop's first skip, on "timestep
    too small" at the power-on reset's PNP (xdut.xpor.xqr), after 3,734 s of transient
    analysis (720 time points a cycle); the rows short_* got no value. To that point:
    hv_vmax 3.087 V, S4 (N3 - N4) at 0.582 us; hv_pre 2.333 V; hv_recovery 2.636 V (to
    2.525 us); lv_vmax 1.330 V at 0.507 us, PHI2's rise in the short (1.307 V in CI
    5c42d9c, limit 1.45 V); hv_clamp_vmax 2.614 V (XME's N4 - VOUT, 0.507 us);
    clamp_junction_vmax 3.027 V; vout_min -0.4 mV. The same message at the same device
    as the stops of note 45; cause not proven, no fix yet: the run must be repeated
    (or the power-on reset's numerics mended) before the row can be read at tt.
  - `signoff sim signoff/gaterail.toml short --corner ff_hot` (the same tree): ended by
    the bench's 40-minute time-out, with the machine shared (the tt run above cost 3,734
    s for 50 cycles against 931 s for 127 in note 44); no figure.
  - ss_cold and ff_hot, scratch (not committed): the deck of 42bbf3a's run at that corner
    with the extracted core of 06db694 (XME drawn), to 1.2 us, the short and 0.5 us
    after the release: ss_cold 2.893 V (S4, N3 - N4, 0.536 us), N4 - VOUT 2.296 V (0.511
    us), XME's W5 - VOUT 1.84 V; ff_hot 3.222 V (S4, 0.581 us), N4 - VOUT 2.113 V.
  - `signoff sim signoff/gaterail.toml regulation --corner tt` (tree of 8c9562a, the
    same circuits): vout_mean 2.9985 V, ripple_pp 63.65 mV, efficiency 37.71 %, idd
    0.3321 mA, hv_vmax 2.333 V, lv_vmax 1.304 V, against 2.9987 V, 64.1 mV, 37.73 %,
    0.332 mA, 2.334 V, 1.305 V in CI 5c42d9c (the same circuits without XME): -0.2 mV,
    -0.7 %, -0.02 points, inside 1 mV, 2 % and 0.3 points. 1,464 s of transient
    analysis, 487 time points a cycle.
  - `regulation --corner ff_hot` (tree of 2149649, the same circuits): 3.0048 V, 64.70
    mV, 33.03 %, 0.3402 mA, hv 2.552 V, lv 1.395 V, against 3.0049 V, 64.8 mV, 33.04 %,
    2.552 V, 1.395 V in CI 5c42d9c: -0.1 mV, -0.15 %, -0.01 points.
  - `signoff sim signoff/gaterail.toml headroom --corner ss_cold --samples 0` (tree of
    8c9562a): vout_margin 0.92788 V; |Vgs| S1 to S5 1.7213, 1.5673, 1.5741, 1.5693,
    1.6774 V; hv_vmax 2.071 V. The same run on the tree of
    42bbf3a (without XME): 0.92943 V; 1.7213, 1.5677, 1.5740, 1.5696, 1.6858 V; 2.074 V.
    XME's capacitance on N4 and VOUT costs 1.6 mV of open-loop margin and 8.4 mV of S5's
    |Vgs| (the row asks 1.5 V).
- Measure: benches/clamp_stress.inc (from benches/short.sp) counts XME as "switch" 7:
  N4 - VOUT (gate-source, drain-source) and W5 - VOUT (gate-body) in hv_clamp_vmax and in
  the worst-pair search; tests/test_measures.py holds it on a known answer (each pair the
  worst in turn, a lost sign, a missing node).
- Not run: the short bench through its recovery at any corner (tt stopped, ff_hot timed
  out, ss_cold not started), so the row short_hv_stress is not read on the bench with
  XME; regulation at ss_cold; startup_cut at ff_hot and any start-up run (XME conducts
  from N4 to VOUT while VOUT rises, not measured); headroom samples; XME at mismatch and
  at the crossings; codes 0 and 15; the short in other phases.

## Numerics

### 45. The macro decks stopped on "timestep too small" at node VREF
- Seen: after the output-short clamps were merged (tree of 444013c), the regulation bench
  at tt (`signoff sim signoff/gaterail.toml regulation --corner tt`) stopped at 2.175 us on
  "timestep too small" (6.25e-22 s) with trouble at node vref; the same deck had run
  through on the tree before the clamps (17a8906). The same message, at the same node:
  the trimmed run at tt, 1.32 V, 100 C (note 37, 0.325 us, every CI since), the power-up
  run at ff_hot with trap (9.10 us) and with gear (13.98 us, note 43). Nothing in the circuit moves at VREF: the
  pin sits on 0.6 V through 10 kOhm, 50 fF of the tile's wiring, the comparator's input
  gates and the 2 pF filter cap, which the kit models as a 55 mOhm resistor into a
  capacitor (cap_cmim).
- Tried (copies of that run's deck, scratch, tt, to 2.5 us unless said):
  1. the filter cap through a 1 Ohm resistor in place of the kit's 55 mOhm (a local copy of
     the cap's model, for the diagnosis only): ran through (346 s);
  2. the 50 fF pin cap removed: stopped at 0.375 us, at node ck;
  3. trap with trtol = 1: ran through (538 s);
  4. gear: ran through (from a copy at 3.025 us, 519 s);
  5. the filter cap through 1 kOhm of rppd (w 1 um, l 4 um) at the pin: ran through to
     3.025 us, 407 s; vout_mean 2.99868 V, ripple_pp 64.11 mV, efficiency 37.63 %, idd
     0.3330 mA, hv 2.334 V, lv 1.305 V (the same deck without it before the clamps: 2.9989 V,
     64.33 mV, 37.68 %, 0.3327 mA).
- Cause: not proven. Every failure is at the one high-impedance node that holds a large
  cap_cmim straight on it, where the comparator's input gates kick at every clock edge;
  the 55 mOhm (18 S) between that node and the cap's inner plate is a mode of some 3 fs
  beside 0.5 ns steps, and a larger resistance in series (1 Ohm or 1 kOhm) removed the
  stop in the runs above, the changed integration too. That is consistent with a stiff
  mode that the integration cannot settle, not shown to be it.
- Kept: 5, in circuits/gaterail.sp (the top; no block changes). It costs nothing at the
  pin: 1 kOhm x 2 pF = 2 ns inside the filter's 20 ns, and the comparator's kickback now
  settles on the pin's own 60 fF or so through 1 kOhm within 0.1 ns, long before its next
  decision.
- Not a fix: the clean-clone CI of 122db9a (with 5, trapezoidal integration) stopped the
  regulation bench at ss_cold at 0.226 us (node ck) and at ff_hot at 1.43 us (node vref),
  two untrimmed trim runs at tt samples (vref) and a trim point at tt, 1.08 V, 0 C with its
  full and trapezoidal fallbacks (ck); that CI was ended by hand after 34 minutes. Copies of
  the ss_cold deck to 0.6 us (scratch): as it is, stopped at 0.226 us (ck); without the
  output-short clamps, stopped at 0.125 us (ck); with the power-on reset replaced by a
  resistor from VDD to PORN, ran through; gear, ran through; with the power-on reset's two
  caps removed, or its PNP replaced by an NMOS diode, or gmin 1e-10, ran through; rshunt
  1e12, stopped at 0.325 us (ck). So the power-on reset's nanoampere nodes make the
  trapezoidal runs stop, at pin nodes with picosecond time constants (CK: 200 Ohm into
  50 fF and the buffer's gate, 10 ps, beside 0.5 ns steps), but runs that go through 0.6 us
  with a changed detail do not show that the full run would.
- Taken: gear for every deck (signoff/gaterail.toml, [spice]), giving up trapezoidal
  integration's 21 % (note 32); the trim bench's fallback still retries a stopped run with
  trap. Gear is not proof against it either: the power-up run at ff_hot with gear stopped
  at 13.98 us at node vref (note 43), before 5. The cause stays open.
