// ctrl_tb: self-checking bench of gaterail_ctrl around the behavioural pump
// and comparator (pump_model.sv). Icarus Verilog, -g2012 -gspecify, with the
// kit's cell models; run on the RTL and on the synthesised netlist by
// tools/logic_bench.py. Prints a line per failure ("FAIL at T ns: what") and,
// last, exactly one line "failures = N".
//
// What it checks, at every clock cycle of every case:
//   - clkg: each high pulse starts on a rising clk edge and ends on the next
//     falling one (a whole clk high phase, no runt); no pulse starts while EN
//     is low or boosten is low;
//   - gating: a cycle passes exactly when the comparator's last decision (skip
//     in the clk low phase before the edge) was no skip, with boosten high;
//   - EN: boosten rises on the second rising clk edge after EN rises (the
//     second or third when EN rose within SYNC_WIN_NS before an edge, where
//     a real synchroniser may miss it); boosten and ready fall within
//     ASYNC_NS of EN falling, and never while EN is high;
//   - the boost rail's precharge: boosten rises at least half a period before
//     the first rising clkg edge;
//   - trim: t equals trim while EN is low; t is held at the code captured when
//     boosten rose while it is high, though trim changes meanwhile;
//   - READY: rises at the first rising edge with boosten high that follows a
//     skip decision, not before; stays high until EN falls;
//   - regulation: READY within MAX_START cycles of EN; VOUT then within
//     REG_STEPS pump steps of the captured code's target within MAX_START
//     cycles, and there for each of the next REG_CYCLES cycles;
//   - no output unknown (x or z) at a rising clk edge once EN was low.
//
// Cases: regulation at codes 8, 0, 15 and 5 with trim changed mid-run; EN's
// rising and falling edges swept across a clk period (every 2.5 ns, 0, 1, 5,
// 10 and 100 ps either side of a rising edge, 1 and 5 ps either side of a
// falling one). The cells' models have zero delay, so an edge a few ps from
// EN shows the logic's order of events, not a flip-flop's metastability.

`timescale 1ns / 1ps

module ctrl_tb;

  localparam real T = 50.0;            // clk period, 20 MHz
  localparam real TOL = 0.05;          // edge coincidence (the cells' delays are zero)
  localparam real ASYNC_NS = 1.0;      // asynchronous clear by EN low
  localparam real SYNC_WIN_NS = 0.1;   // EN this close before an edge may miss it
  localparam int MAX_START = 300;      // cycles from EN to READY
  localparam int REG_CYCLES = 120;     // cycles of regulation checked per run
  localparam real REG_STEPS = 3.0;     // VOUT's band, in pump steps
  localparam int MAX_LINES = 60;       // failure lines printed (all are counted)

  logic clk = 1'b0, en = 1'b0;
  logic [3:0] trim = 4'd8;
  `include "ctrl_harness.svh"

  int failures = 0;
  string phase = "start";

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_LINES) $display("FAIL at %0.3f ns [%s]: %s", $realtime, phase, what);
  endtask

  function automatic real target_mv(input logic [3:0] c);
    return 3000.0 * (1.0 + 0.0125 * ($itor(c) - 8.0));
  endfunction

  // ---------------------------------------------------------- edge record
  real t_clk_rise = -1.0, t_clk_fall = -1.0, t_en_rise = -1.0, t_en_fall = -1.0;
  real t_clkg_rise = -1.0, t_boost_rise = -1.0, t_trim = -1.0;
  bit checking = 0;  // set once EN has been low for a few cycles

  always @(posedge clk) t_clk_rise = $realtime;
  always @(negedge clk) t_clk_fall = $realtime;
  always @(trim) t_trim = $realtime;

  // ---------------------------------------------------------- clkg pulses
  bit first_clkg_due = 0;

  always @(posedge clkg) if (checking) begin
    t_clkg_rise = $realtime;
    if (clk !== 1'b1 || $realtime - t_clk_rise > TOL)
      fail($sformatf("clkg rose %0.3f ns after the last rising clk edge (runt)",
                     $realtime - t_clk_rise));
    if (en === 1'b0 && $realtime - t_en_fall > TOL) fail("clkg pulse while EN is low");
    if (boosten !== 1'b1) fail("clkg pulse while boosten is low (precharge held)");
    if (first_clkg_due) begin
      first_clkg_due = 0;
      if ($realtime - t_boost_rise < T / 2 - TOL)
        fail($sformatf("first clkg edge %0.3f ns after boosten rose (< half a period)",
                       $realtime - t_boost_rise));
    end
  end

  always @(negedge clkg) if (checking && t_clkg_rise >= 0.0) begin
    if (clk !== 1'b0 || $realtime - t_clk_fall > TOL
        || ($realtime - t_clkg_rise) - (t_clk_fall - t_clk_rise) > TOL
        || ($realtime - t_clkg_rise) - (t_clk_fall - t_clk_rise) < -TOL)
      fail($sformatf("clkg pulse of %0.3f ns, not the clk high phase", $realtime - t_clkg_rise));
  end

  // ------------------------------------------------- gating and READY's set
  // Decisions sampled in the clk low phase (skip settles a few ns after the
  // rising edge, boosten changes on rising edges or with EN).
  logic skip_f, boost_f, ready_f;
  bit en_fell_low_phase = 0;

  always @(negedge clk) begin
    skip_f = skip;
    boost_f = boosten;
    ready_f = ready;
    en_fell_low_phase = 0;
  end

  always @(posedge clk) if (checking) begin
    bit near_en_edge;
    logic pass_want, ready_want;
    #(TOL / 2);
    near_en_edge = ($realtime - t_en_fall < TOL + SYNC_WIN_NS) ||
                   ($realtime - t_en_rise < TOL + SYNC_WIN_NS);
    if (!near_en_edge && ((^{skip_f, boost_f, ready_f}) !== 1'bx)) begin
      pass_want = boost_f && !skip_f && !en_fell_low_phase && en;
      if (pass_want && clkg !== 1'b1) fail("cycle gated though the comparator asked for none");
      if (!pass_want && clkg === 1'b1) fail("cycle passed though skipped or disabled");
      if (ready_f === 1'b0 && en === 1'b1) begin
        ready_want = boost_f && skip_f;
        if (ready !== ready_want)
          fail($sformatf("ready %b after an edge with boosten %b, skip %b before it",
                         ready, boost_f, skip_f));
      end
    end
    if (checking && ((^{clkg, t, boosten, ready}) === 1'bx))
      fail($sformatf("unknown output: clkg %b t %b boosten %b ready %b", clkg, t, boosten, ready));
  end

  // ------------------------------------------------------ EN synchroniser
  always @(posedge en) t_en_rise = $realtime;

  always @(negedge en) begin
    t_en_fall = $realtime;
    en_fell_low_phase = 1;
    if (checking) begin
      #(ASYNC_NS);
      if (en === 1'b0 && (boosten !== 1'b0 || ready !== 1'b0))
        fail($sformatf("boosten %b, ready %b %0.1f ns after EN fell", boosten, ready, ASYNC_NS));
    end
  end

  // The clock is strictly periodic, so the rising edges at or after EN's rise
  // (one at the same instant counts) follow from the times alone.
  always @(posedge boosten) if (checking) begin
    int edges_since_en;
    real t_first_edge;
    t_boost_rise = $realtime;
    first_clkg_due = 1;
    edges_since_en = $rtoi(($realtime - t_en_rise + 1.0e-6) / T) + 1;
    t_first_edge = $realtime - (edges_since_en - 1) * T;
    #0;  // t_clk_rise of this edge
    if (en !== 1'b1) fail("boosten rose while EN is low");
    else if ($realtime - t_clk_rise > TOL) fail("boosten rose off a rising clk edge");
    else if (t_first_edge - t_en_rise < SYNC_WIN_NS) begin
      if (edges_since_en != 2 && edges_since_en != 3)
        fail($sformatf("boosten rose on rising edge %0d after EN (EN %0.3f ns before an edge; want 2 or 3)",
                       edges_since_en, t_first_edge - t_en_rise));
    end else if (edges_since_en != 2)
      fail($sformatf("boosten rose on rising edge %0d after EN (want 2)", edges_since_en));
  end

  always @(negedge boosten) if (checking && en === 1'b1) fail("boosten fell while EN is high");
  always @(negedge ready) if (checking && en === 1'b1) fail("ready fell while EN is high");

  // ----------------------------------------------------------------- trim
  logic [3:0] t_held;

  always @(posedge boosten) t_held = t;

  always @(t) if (checking && en === 1'b1 && boosten === 1'b1)
    fail($sformatf("t moved to %0d while running (held %0d)", t, t_held));

  always @(posedge clk) if (checking) begin
    #(TOL / 2);
    if (en === 1'b0 && boosten === 1'b0 && $realtime - t_trim > ASYNC_NS && t !== trim)
      fail($sformatf("t %b while EN is low, trim %b", t, trim));
    if (boosten === 1'b1 && t !== t_held)
      fail($sformatf("t %b while running, captured %b", t, t_held));
  end

  // ----------------------------------------------------------- regulation
  task automatic regulate(input logic [3:0] code, input real offset);
    real lo, hi, tgt, v;
    int n, m;
    phase = $sformatf("regulation code %0d", code);
    en = 1'b0;
    trim = code;
    repeat (3) @(posedge clk);
    #(T + offset);
    en = 1'b1;
    n = 0;
    while (ready !== 1'b1 && n < MAX_START) begin
      @(posedge clk);
      n++;
    end
    if (ready !== 1'b1) begin
      fail($sformatf("READY not risen %0d cycles after EN (VOUT %0.1f mV)", MAX_START, pm.vout_mv));
    end else begin
      // VOUT may start above the target (from the last run): READY rises at
      // once and VOUT falls with the load into the band.
      tgt = target_mv(t_held);
      m = 0;
      while ((pm.vout_mv < tgt - REG_STEPS * pm.STEP_MV || pm.vout_mv > tgt + REG_STEPS * pm.STEP_MV)
             && m < MAX_START) begin
        @(posedge clk);
        #(TOL);
        m++;
      end
      if (m >= MAX_START) fail($sformatf("VOUT %0.1f mV not near its target %0.1f mV", pm.vout_mv, tgt));
      lo = 1.0e9;
      hi = -1.0e9;
      for (int i = 0; i < REG_CYCLES; i++) begin
        if (i == REG_CYCLES / 2) trim = code ^ 4'b0111;  // the code moves; t must not
        @(posedge clk);
        #(TOL);
        v = pm.vout_mv;
        if (v < lo) lo = v;
        if (v > hi) hi = v;
        if (v < tgt - REG_STEPS * pm.STEP_MV || v > tgt + REG_STEPS * pm.STEP_MV)
          fail($sformatf("VOUT %0.1f mV, target %0.1f mV +- %0.0f steps", v, tgt, REG_STEPS));
      end
      $display("info: code %0d: READY after %0d cycles, in the band %0d cycles later, then VOUT %0.1f to %0.1f mV over %0d cycles, target %0.1f mV",
               code, n, m, lo, hi, REG_CYCLES, tgt);
    end
    en = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  // ------------------------------------------------------------- EN sweep
  task automatic en_edge(input real offset);
    phase = $sformatf("EN sweep %0.3f ns", offset);
    @(posedge clk);
    #(T + offset);
    en = 1'b1;
    repeat (8) @(posedge clk);
    #(T + offset);
    en = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  real offsets[$];

  initial begin
    // EN low from the start; checks begin after three cycles with it low.
    repeat (3) @(posedge clk);
    #1 checking = 1;
    regulate(4'd8, -10.0);
    regulate(4'd0, 0.5);
    regulate(4'd15, 12.5);
    regulate(4'd5, -0.001);
    for (int k = -10; k < 10; k++) if (k != 0) offsets.push_back(2.5 * k);
    offsets.push_back(-0.1); offsets.push_back(-0.01); offsets.push_back(-0.005);
    offsets.push_back(-0.001); offsets.push_back(0.0); offsets.push_back(0.001);
    offsets.push_back(0.005); offsets.push_back(0.01); offsets.push_back(0.1);
    // and a few ps either side of the falling edge (half a period earlier)
    offsets.push_back(-25.005); offsets.push_back(-25.001);
    offsets.push_back(-24.999); offsets.push_back(-24.995);
    foreach (offsets[i]) en_edge(offsets[i]);
    $display("info: %0d EN sweep points", offsets.size());
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
