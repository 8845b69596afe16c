// ctrl_reset_tb: reset test of gaterail_ctrl in Icarus Verilog (-g2012
// -gspecify, with the kit's cell models); run on the synthesised netlist and
// on the RTL by tools/logic_bench.py. Counts every output bit (clkg, t[3:0],
// boosten, ready) found unknown (x or z) at a check, prints a line for each
// such check ("UNKNOWN at T ns: ...") and, last, exactly one line
// "unknown_outputs = N".
//
// The controller's header promises, after EN falls: boosten and ready clear
// at once; clkg is known from the next clk low phase; t is known as soon as
// trim is. The checks follow it:
//   power-up  nothing starts known: the controller's state, trim, and skip
//             (the comparator's latch, modelled by pump_model.sv, decides
//             nothing useful until t is known); clk starts high. EN goes
//             from unknown to low at EN_LOW_NS (a variable's starting value
//             gives no event in Icarus, so an RTL clear on EN's edge would
//             otherwise never see it) and stays low;
//             boosten and ready are checked ASYNC_NS after EN is low, clkg
//             from the first falling clk edge after it, t ASYNC_NS after
//             trim is known (TRIM_NS, after that falling edge), then every
//             output at every clk edge (TOL after it) for LOW_CYCLES cycles;
//   mid-run   EN rises and the loop runs for RUN_CYCLES cycles; EN falls in a
//             clk high phase with a clkg pulse under way and, in a second run,
//             in a clk low phase; the same checks follow each fall.

`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real T = 50.0;          // clk period, 20 MHz
  localparam real TOL = 0.05;        // after an edge
  localparam real ASYNC_NS = 1.0;    // asynchronous clear by EN low
  localparam real EN_LOW_NS = 1.0;
  localparam real TRIM_NS = 80.0;    // trim known from here
  localparam int LOW_CYCLES = 8;
  localparam int RUN_CYCLES = 120;

  logic clk = 1'b1;
  logic en;          // unknown until EN_LOW_NS
  logic [3:0] trim;  // unknown until TRIM_NS
  `include "ctrl_harness.svh"

  int unknown_outputs = 0;

  // Counts the unknown bits among the named outputs and prints the check.
  task automatic check(input string what, input bit c_clkg, input bit c_t,
                       input bit c_boost, input bit c_ready);
    int n;
    n = 0;
    if (c_clkg && (clkg !== 1'b0 && clkg !== 1'b1)) n++;
    if (c_t) for (int i = 0; i < 4; i++) if (t[i] !== 1'b0 && t[i] !== 1'b1) n++;
    if (c_boost && (boosten !== 1'b0 && boosten !== 1'b1)) n++;
    if (c_ready && (ready !== 1'b0 && ready !== 1'b1)) n++;
    if (n > 0) begin
      unknown_outputs += n;
      $display("UNKNOWN at %0.3f ns (%s): clkg %b t %b boosten %b ready %b",
               $realtime, what, clkg, t, boosten, ready);
    end
  endtask

  // Every clk edge for LOW_CYCLES cycles, all outputs (EN low throughout).
  task automatic edges_while_low(input string what);
    for (int i = 0; i < 2 * LOW_CYCLES; i++) begin
      @(clk);
      #(TOL);
      if (en !== 1'b0) begin
        $display("UNKNOWN at %0.3f ns (%s): EN not low in the test", $realtime, what);
        unknown_outputs++;
      end
      check($sformatf("%s, clk edge %0d", what, i + 1), 1, 1, 1, 1);
    end
  endtask

  // EN falls in a run, in the clk high phase (high_phase = 1) or low phase.
  task automatic fall_in_run(input bit high_phase);
    string what;
    what = high_phase ? "EN fell, clk high" : "EN fell, clk low";
    en = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk);
    if (high_phase) begin
      // a cycle that passes, so that a clkg pulse is under way
      for (int i = 0; i < 10; i++) begin
        @(posedge clk);
        #(TOL);
        if (clkg === 1'b1) break;
      end
      if (clkg !== 1'b1) $display("note: no clkg pulse in 10 cycles; EN falls in a skipped high phase");
      #(T / 4 - TOL);
    end else begin
      @(posedge clk);
      #(3 * T / 4);
    end
    en = 1'b0;
    #(ASYNC_NS);
    check({what, ": boosten, ready, t at once"}, 0, 1, 1, 1);
    @(negedge clk);
    #(TOL);
    check({what, ": clkg in the next low phase"}, 1, 1, 1, 1);
    edges_while_low(what);
  endtask

  initial begin
    #(EN_LOW_NS);
    en = 1'b0;
    #(ASYNC_NS);
    check("power-up: boosten, ready at once", 0, 0, 1, 1);
    @(negedge clk);
    #(TOL);
    check("power-up: clkg in the first low phase", 1, 0, 1, 1);
    #(TRIM_NS - $realtime);
    trim = 4'd8;
    #(ASYNC_NS);
    check("power-up: t once trim is known", 1, 1, 1, 1);
    edges_while_low("power-up");
    fall_in_run(1'b1);
    fall_in_run(1'b0);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
