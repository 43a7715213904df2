// =============================================================================
// reset_tb.sv  Unknown outputs of ccp_ctrl after power-up
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

  localparam time PERIOD      = 100;
  localparam time HALF        = PERIOD / 2;
  localparam time SETTLE      = 5;
  localparam int  HOLD_CYCLES = 8;
  localparam int  RUN_CYCLES  = 8;

  // The comparator latch powers up undecided too
  logic       clk  = 1'b0;
  logic       en   = 1'b0;
  logic       cmp  = 1'bx;
  logic [2:0] trim = 3'b011;
  wire        pump_en;
  wire  [7:0] sel;
  wire        ready;

  int checked  = 0;
  int unknowns = 0;

  ccp_ctrl dut (
    .clk     (clk),
    .en      (en),
    .cmp     (cmp),
    .trim    (trim),
    .pump_en (pump_en),
    .sel     (sel),
    .ready   (ready)
  );

  always #(HALF) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  // XOR reduction is x when any bit is x or z. $isunknown on a concatenation
  // gives wrong answers in Icarus 13, so every output is reduced on its own.
  task automatic check_output(input string name, input logic reduced);
    checked++;
    if (reduced === 1'bx) begin
      unknowns++;
      $error("%s unknown at t = %0t (en = %b, cmp = %b)", name, $time, en, cmp);
    end
  endtask

  task automatic check_outputs();
    check_output("pump_en", ^pump_en);
    check_output("sel", ^sel);
    check_output("ready", ^ready);
  endtask

  task automatic check_cycle();
    @(posedge clk);
    #(SETTLE);
    check_outputs();
    #(HALF);
    check_outputs();
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    // sel has no reset. If it is known before any clock, the power-up state
    // was not unknown and the test would prove nothing.
    #1;
    if (^sel !== 1'bx)
      $fatal(1, "sel known before the first clock (sel = %b)", sel);

    // en low for two clocks
    repeat (2) @(posedge clk);
    #(SETTLE);
    check_outputs();
    repeat (HOLD_CYCLES) check_cycle();

    // enabled with a decided comparator
    @(posedge clk);
    #(HALF + 20);
    cmp = 1'b1;
    en  = 1'b1;
    repeat (RUN_CYCLES) check_cycle();
    cmp = 1'b0;
    repeat (RUN_CYCLES) check_cycle();

    $display("%0d outputs checked", checked);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
