Review table
============

The findings of the design reviews of the plan (the design review, first round DR1 to DR4,
the second review's case 1, the review of the revised gate drive DR12 to DR16, and the
review of the plan's next steps DR17, DR18 and DR21, and the review of power-up and
faults at the output DR22 and DR23; DR19 and DR20 come with the work they guard), each with
its failing case, severity, the fix or the reason for none, and the test or run that shows it.
Figures name their run and say whether the pump core in it was schematic or extracted; rows
of the sign-off (signoff/gaterail.toml) are named where they hold a finding in CI.

.. list-table::
   :header-rows: 1
   :widths: 8 24 8 26 34

   * - finding
     - failing case
     - severity
     - fix or reason
     - test or run that shows it
   * - DR1
     - S1 never turns on: its gate-boost PMOS had its gate at IN = VDD, so S1's gate lands at
       VDD + \|Vth\| and \|Vgs\| stays near 0.1 V at ss_cold.
     - serious
     - pump_switch has the CTL port: PHI2 for S1, IN for S2 to S5.
     - headroom and pump benches print each switch's averaged \|Vgs\| in its window; rows
       s1_conduction_vgs (0.9 V, tt and ss_cold) and switch_vgs_s1 (1.5 V, ss_cold). Pump bench
       on the extracted core: S1 2.04 V at tt.
   * - DR2
     - The compact model omits the drivers, fixed currents and divider: it reads about 5 points
       high.
     - serious
     - the model adds those terms, fitted by block runs at the corner: clkgen's and the boost
       block's own charge a pumping cycle (drive deck), the fixed currents and the divider's
       (parked deck), and the boost caps' charge from the BST swing through the doubler.
     - model bench (tools/model_bench.py), row model_agreement at tt, ss_cold and ff_hot,
       with the current breakdown beside model.efficiency_error: 0.018, 0.057 and 0.009 pp
       (CI 520156e, extracted core). With the DR2 terms (fixed 9.4, clkgen's 10.4, boost's
       own 19.5 uA at tt) set to zero, the same fit (tt, CI 520156e) reads 43.3 % in
       regulation, 5.2 points above the macro.
   * - DR3
     - Gate-oxide overstress of S2 to S4 at power-up, about 3.9 V at ff_hot.
     - serious
     - the soft start of the plan was dropped (second review, case 1); the stress is measured.
     - startup bench prints hv_vmax over the whole start-up from 0 V; row startup_hv_stress
       (3.3 V at ss_cold), and at tt and ff_hot row startup_cut_hv_stress on the first 2.5 us,
       where the stress peaks (at 0.33 us; design notes, note 33).
   * - DR4
     - CI time: thousands of whole-macro cycles at several seconds each.
     - serious
     - the controller was cut to 12 cells; see DR16 for the rest.
     - README, section Simulation speed, and CI's wall time there.
   * - second review, case 1
     - The unboosted soft start moves no charge: VOUT fell to -0.70 V in 64 cycles (pump
       bench, tt).
     - serious
     - the boost starts with the clock gate (BOOSTEN = EN_sync).
     - row startup_hv_stress; design notes, note 3.
   * - DR12
     - A doubler sized for ripple sags under the BST load: VB of 1.6 V at ss_cold.
     - serious
     - flying caps sized from the load: 5.8 pF each, 7 pF reservoir (design notes, note 15).
     - boost bench on the extracted pump core (`signoff sim`): vb_min 1.960 V at ss_cold,
       2.173 V at tt, 2.358 V at ff_hot, 1.940 V at the crossing x_ss_cold_bcs; row
       boost_rail (1.9 V, every corner); headroom's vout_margin (row open_loop).
   * - DR13
     - PHI could fall before the switches are off: an lv sense trips long before BST reaches
       the switch-off level.
     - serious
     - each BST line is sensed by an hv inverter on VB (strong PMOS of the switches' type)
       shifted down to VDD; clkgen waits for it, then a guard delay, before PHI falls.
     - clkgen bench, which drives the boost block and takes BST at 75 % of VB at the pump's
       boost-cap pins, resume edge included: row clkgen_spacing (1.5 ns, every corner):
       2.34 ns at tt, 3.88 ns at ss_cold, 1.64 ns at ff_hot (schematic); the boost bench prints
       the BST level at which SU rises (about 0.99 VB).
   * - DR14
     - S5's gate oxide at about 3.6 V in start-up at ff_hot (k VB with k = 0.8 on a VOUT that
       no clock moves).
     - serious
     - S5 has its own boost cap, k about 0.6, and a wider switch (32 um).
     - startup and startup_cut benches print vgs_s5_max and vox_mb5_max (S5's gate-boost
       PMOS) at every corner; both are inside hv_vmax, held to 3.3 V by rows
       startup_hv_stress (ss_cold) and startup_cut_hv_stress (tt, ff_hot). Clean-clone
       CI run of d8a5bf0: S5's \|Vgs\| at most 2.65 V (tt), 2.42 V (ss_cold), 2.76 V (ff_hot);
       hv_vmax 2.99, 2.44, 3.27 V.
   * - DR15
     - Start-up from a discharged boost rail deadlocks: no BST edge can rise with VB at 0.
     - serious
     - VB is precharged to VDD while BOOSTEN is low (hv PMOS, its gate pulled to VSS by an hv
       NMOS, its well on max(VDD, VB)); the doubler runs on CLKG, not on the BST sequence
       (design notes, note 13).
     - from every node at 0 V (VB included): at ss_cold the whole start-up (startup bench,
       row startup), at tt and ff_hot its first 2.5 us (startup_cut bench, rows
       startup_cut_boost_rail and startup_cut_vout: VB and VOUT at the end of the cut run);
       both print vb_min_boosting. Clean-clone CI run of d8a5bf0: settled in 6.87 us at
       ss_cold (5.56 us tt, 5.26 us ff_hot), VB at least 1.94 V once boosting; CI 0075c59:
       settled in 6.96 us at ss_cold, VB at least 1.95 V once boosting; at the end of the cut
       run VB 2.24 V and VOUT 1.44 V (tt), 2.43 V and 1.47 V (ff_hot).
   * - DR16
     - CI time from the measured cost: 6.2 s a cycle, 100 minutes for the locked rows.
     - serious
     - time step capped at 0.5 ns instead of 0.2 ns, only measured nodes saved; the startup
       bench ends 3 us after the loop first skips a cycle (28 us only when it never does);
       klu, looser tolerances and a looser truncation test were tried and dropped (design
       notes, notes 17 and 20); then the levers of DR17 and DR18: trapezoidal integration
       (21 % fewer Newton iterations a cycle), trim runs that stop on a count, the cut
       start-up (notes 32 to 35); a count run with one stop, the headroom and model
       open-loop runs from their settled cycle, a shorter start-up tail (notes 37 to 40).
       2 s a cycle is not reached (unmet).
     - README, sections Simulation speed and CI: clean-clone CI run of 2fc6409, 14,671 s of
       transient analysis (CI 0075c59: 21,473 s; CI 520156e: 28,400 s) and 42 minutes on
       eight cores (56; 75); regulation at tt 4.8 s a cycle (unmet; listed in
       signoff/pending as sim_speed_dr16).
   * - DR17
     - The levers as first listed could not reach the 12,000 s budget: trim runs cut to three
       limit cycles still need 36 to 45 cycles, the event view removes fewer instances than
       hoped, trapezoidal integration saves a fifth, and 0.7 C and drawn blocks add more.
     - serious
     - each lever measured and held against its reference before it is relied on: trim runs
       stop on the fifth resume edge after settling (benches/trim_run.sp) and a trimmed run at
       the untrimmed run's own code and point is not simulated again; the event view keeps the
       clock gate and drives T0..T3, BOOSTEN and READY through kit buffers (208 controller
       devices become 44; built and compared, not taken, note 31); trapezoidal integration in
       every bench, at reltol 1e-4 in the block decks too (design notes, notes 31 to 35); the
       count run stops once on an in-deck counter, so three of the four fallbacks of CI
       0075c59 are gone (note 37); the headroom bench starts on its settled cycle and runs 22
       cycles in place of 40 (notes 38, 40).
     - README, section Simulation speed: the cost table of CI 2fc6409 (tools/cost_table.py),
       14,671 s of transient analysis against 12,000 s (CI 0075c59: 21,473 s; CI 520156e:
       28,400 s): unmet, listed in signoff/pending as sim_speed_dr16.
   * - DR18
     - CI's 30 minutes are set by one start-up run, which starts behind the trim and
       headroom runs.
     - serious
     - the whole start-up at ss_cold alone; at tt and ff_hot a run cut at 2.5 us
       (benches/startup_cut.sp) holds the stress, prints when it peaked (0.33 us) and fails a
       peak less than 1 us before its end (row startup_cut_peak_lead). The start-up at ss_cold
       still starts behind every trim and headroom run (the sign-off queues the runs in the
       order of the locked rows) and sets the wall time; it now ends 2 us after its first
       skip (note 39), and the trim and headroom runs before it are shorter.
     - README, sections Simulation speed and CI: CI 2fc6409 took 42 minutes on eight cores
       (30 planned; unmet; CI 0075c59: 56); the start-up at ss_cold ran from 1252 to 2472 s
       of the queue (1219 s of transient analysis).
   * - DR21
     - The event view was to be checked where it does not run (regulation), the Liberty has
       no corner of the sign-off's own, and an unknown state could reach the clock gate and the
       BOOSTEN buffer as a mid-rail level.
     - serious
     - the views compared where the event view runs: startup at ss_cold and ff_hot, headroom
       at ss_cold, one trim point, and regulation at tt; the Liberty corner named per corner
       (slow at ss, typical at tt, fast at ff; by the supply in a plain deck, by the process
       in the trim bench); an unknown output drives a failing level; the reset by EN is seen
       from t = 0.
     - design notes, note 31: the comparisons (gear; every figure within the tolerances but
       headroom's vout_margin, -1.5 mV, on an output still rising 0.095 V/us; its cause was not
       looked for) and the view's own tests (tests/test_ctrl_ev.py: the
       Liberty corner, the failing levels, the reset from t = 0). Not taken in the sign-off:
       with trapezoidal integration its co-simulation fell behind ngspice's time in 2 of 7
       runs, an error that voids a run; every bench keeps the transistor view (unmet lever).
   * - DR22
     - With EN high while VDD ramps (EN tied high, or driven high before the tile's own
       reset) the enable synchroniser, BOOSTEN and READY, cleared only by EN low, power up in
       any state: the trim latches may never open and hold a random code (a part trimmed to
       code 0 regulating near 3.62 V at code 15), READY may be high with VOUT at 0 V, and
       BOOSTEN may rise before the boost rail's precharge.
     - serious
     - a power-on reset in the macro (circuits/por.sp: a PNP's VBE plus a PTAT step, with
       hysteresis and an RC release delay; about 0.65 uA), ANDed with EN into the clear of
       every flip-flop (rtl/gaterail_ctrl.sv, input por_n), so that the trim latches are
       open and BOOSTEN and READY low until VDD is valid.
     - rows por_release, por_logic, por_ramps, por_rearm, por_operating_point,
       por_hysteresis, por_delay and por_current at every corner (benches/por.sp): all met in CI 5c42d9c and again in CI 23ad7c6 (release 0.867 / 0.910 / 0.753 V, delay 1.72 / 2.47 / 1.05 us, 650 / 560 / 749 nA at tt / ss_cold / ff_hot, the same in both).
       The reset test (benches/logic/ctrl_reset_tb.sv) also starts with EN high and the
       power-on reset low from t = 0: 0 unknown outputs, and the held code is TRIM (row
       logic_reset, CI 5c42d9c). The whole macro powered up with EN tied high and the
       controller's storage cells started at their worst (`make powerup`, ss_cold and
       ff_hot, doc/powerup.md): the held code is TRIM (9, the latches started at 6) and READY rises after VOUT has settled (17.63 against 17.27 us at ss_cold, 12.43 against 12.21 us at ff_hot), hv 2.39 / 2.68 V; runs on earlier trees (17a8906, a1f9e71), not repeated on the signed-off one.
   * - DR23
     - An output short (ff_hot, in regulation, VOUT to VSS through 10 Ohm for 1.8 us) puts
       4.19 V across S4: S5's boosted gate passes N4 down to the short and PHI2's fall takes
       N4 to -1.30 V while N3 holds 2.9 V. READY stayed high throughout.
     - serious
     - two hv NMOS diodes from VDD in the pump core (XMC on S5's gate, XMD on N4), and for
       the second path (N4 - VOUT across S5 when the short begins in a pumping cycle's PHI1
       half, tt and ss_cold; three attempts in design notes, note 44) an hv PMOS diode from N4
       to VOUT on S5's well (XME, note 46); all three drawn and signed off with the core
       (pump_core SIGNOFF PASS, tree of 06db694). READY as power good: it falls 15 clock
       cycles after the last skip and rises at the next. The short bench takes the controller's
       XSPICE event view (note 50): with the controller as transistors its run at tt stops on
       its time step at the power-on reset's PNP (notes 46 and 48).
     - the short bench (benches/short.sp, the short at 0.5 us for four cycles), rows
       short_hv_stress, short_lv_stress, short_recovered and short_recovery_time at every
       corner: before XME 3.612 V at tt and 3.496 V at ss_cold (unmet), 3.051 V at ff_hot (met), CI 5c42d9c; lv 1.21 to 1.40 V and recovery 4.9 to 6.9 us, met. Before the clamps (tree of cbdc43e, ff_hot): 4.192 V. With XME (note 46, core extracted): 3.087 V at tt to the run's stop at 2.525 us, 2.893 V at ss_cold and 3.222 V at ff_hot in runs to 1.2 us, all across S4; on the XSPICE event view (note 50) the bench runs through at every corner with every row met, in CI 23ad7c6 (gaterail SIGNOFF PASS): hv 3.088 / 2.893 / 3.222 V (S4, tt / ss_cold / ff_hot), lv 1.330 / 1.215 / 1.406 V, recovery 5.23 / 6.78 / 4.68 us. READY in the
       macro: the short at 1.0 us (tt and ss_cold, tree of 2bc9415) shows it fall during the
       recovery and rise again (design notes, note 44); the logic bench checks the rule (row
       logic_bench, CI 5c42d9c).
   * - lv stress, clkgen's NAND4
     - At 1.32 V, or as EN falls, b1s1 or b2s1 falls below VSS: XB1N1 or XB2N1 exceeds 1.45 V.
     - serious
     - none yet (signoff/pending, lv_stress_clkgen_nand4).
     - none in CI: the measure omits these nodes (design notes, note 52).
