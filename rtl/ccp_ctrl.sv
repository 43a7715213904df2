// =============================================================================
// ccp_ctrl.sv  Charge pump enable, skip latch and tap select
// =============================================================================

module ccp_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  input  logic [2:0] trim,
  output logic       pump_en,
  output logic [7:0] sel,
  output logic       ready
);

  logic en_meta;
  logic en_sync;

  // ---------------------------------------------------------------------------
  // Enable synchroniser
  // ---------------------------------------------------------------------------

  // EN low clears the first stage at once but reaches pump_en only through
  // the second, at the next rising edge, where both phases are already at
  // rest. A fall of EN therefore never cuts a packet short. A near-edge fall
  // can leave en_sync undecided for a moment, which is harmless because
  // pump_en only has to be steady by the falling edge.
  always_ff @(posedge clk or negedge en) begin
    if (!en)
      en_meta <= 1'b0;
    else
      en_meta <= 1'b1;
  end

  always_ff @(posedge clk) begin
    en_sync <= en_meta;
  end

  // ---------------------------------------------------------------------------
  // Skip latch
  // ---------------------------------------------------------------------------

  // Transparent while clk is high. The gating switch downstream passes the
  // inverted clock, so pump_en only has to be steady by the falling edge and
  // may follow cmp while it resolves early in the high phase.
  always_latch begin
    if (!en_sync)
      pump_en <= 1'b0;
    else if (clk)
      pump_en <= cmp & en_sync;
  end

  // ---------------------------------------------------------------------------
  // Ready
  // ---------------------------------------------------------------------------

  // Set at the rising edge that ends the first skipped cycle after enable,
  // which is the first time the output has reached regulation. The latch is
  // opaque at that edge, so pump_en still holds the decision of the cycle
  // that ends. Cleared at once by en low.
  always_ff @(posedge clk or negedge en) begin
    if (!en)
      ready <= 1'b0;
    else if (en_sync && !pump_en)
      ready <= 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Tap select
  // ---------------------------------------------------------------------------

  // No reset here. An all-open tap mux would leave the comparator input at a
  // stale tap voltage while the output decays with en low, so the selected tap
  // stays connected. The register is loaded by the clock alone, which is why
  // en must be held low for two clocks after power-up.
  always_ff @(posedge clk) begin
    sel <= 8'b1 << trim;
  end

endmodule
