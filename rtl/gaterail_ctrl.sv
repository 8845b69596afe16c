// gaterail_ctrl: the controller of the gaterail charge pump.
//
// Enable synchroniser, clock gate, trim capture and hold, boost enable and
// ready flag (the architecture, sections "Regulation and trim" and "Pump"; the
// design review, DR3, DR5 and DR6). Synthesised by Yosys onto the kit's sg13g2
// standard cells; the clock gate is the kit's latch clock gate, instantiated.
//
// Timing of the inputs:
//   clk   20 MHz bench clock, also the comparator's clock (ungated).
//   en    asynchronous; synchronised here by two flip-flops.
//   skip  from the comparator's SR latch, changes a few ns after a rising clk
//         edge, so it is stable at the next rising edge (sampled by flip-flops)
//         and while clk is low (when the clock-gate latch is transparent).
//   trim  static production code; captured while the pump is off.
//
// Known state after en falls (reset test): en_sync, boosten and ready clear at
// once (asynchronous clear by en low); clkg is low from the next clk low phase,
// when the gate latch takes GATE = 0; t is known as soon as trim is, since its
// latches are transparent while en_sync is low.
//
// Size: every transistor of this block is simulated in each macro bench, and
// the PSP models cost about the same per device whatever its activity, so the
// controller keeps to three flip-flops, four latches and a few gates.

module gaterail_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       skip,
    input  logic [3:0] trim,
    output logic       clkg,
    output logic [3:0] t,
    output logic       boosten,
    output logic       ready
);

  // ---------------------------------------------------------------- enable
  // Reset synchroniser: both flip-flops clear at once while en is low and
  // release on clk, two rising edges after en rises. en_meta may go
  // metastable when en rises near an edge; en_sync has a whole period to
  // settle (design review DR6).
  logic en_meta, en_sync;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // ------------------------------------------------------------ clock gate
  // The kit's latch clock gate: its latch is transparent while clk is low and
  // GCLK = clk AND latched GATE, so a decision gates a whole cycle and no runt
  // pulse reaches clkgen. It passes the clock when GATE = 1 (design review
  // DR5): run while enabled and the comparator asks for no skip.
  logic gate;

  assign gate = en_sync & ~skip;

  sg13g2_lgcp_1 u_cg (
      .GCLK(clkg),
      .CLK (clk),
      .GATE(gate)
  );

  // ------------------------------------------------------------------ trim
  // The code follows trim while the pump is off and is held while it runs,
  // so the divider's tap never moves during regulation: four of the kit's
  // latches, transparent while en_sync is low. trim is static while en rises.
  logic hold_n;

  assign hold_n = ~en_sync;

  for (genvar i = 0; i < 4; i++) begin : g_trim
    sg13g2_dlhq_1 u_t (
        .Q   (t[i]),
        .D   (trim[i]),
        .GATE(hold_n)
    );
  end

  // ----------------------------------------------------------------- boost
  // boosten also ends the boost rail's precharge: while it is low the boost
  // block holds VB at VDD and clkgen holds BST1 and BST2 high (design review
  // DR15). It rises at the edge where en_sync does, and the first BST edge
  // comes at the next rising clk edge at the earliest (the clock gate's latch
  // takes GATE while clk is low, and clkgen passes boosten to a side only
  // while that side is off), so the precharge is released half a period or
  // more before the doubler and the BST drivers draw on VB.
  // The boost is enabled with the clock gate. The plan's 64-cycle unboosted
  // soft start moves no charge: with BST held high S1's gate lands at |Vth|
  // or above and S2 to S5's at IN low + |Vth|, so no switch reaches its
  // threshold at VDD < 2 |Vth| and VOUT falls under the load. Boosting from
  // VOUT = 0 keeps every hv device below 2.2 V at ff_hot (pump bench), so
  // the stress the soft start was meant to prevent does not arise.
  assign boosten = en_sync;

  // ----------------------------------------------------------------- ready
  // Set at the first rising edge with en_sync high that sees skip = 1 (the
  // comparator found the output above its target); sticky until en falls.
  always_ff @(posedge clk or negedge en) begin
    if (!en) ready <= 1'b0;
    else if (en_sync && skip) ready <= 1'b1;
  end

endmodule
