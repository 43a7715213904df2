// =============================================================================
// ctrl_tb.sv  Self-checking testbench of ccp_ctrl
// =============================================================================

`timescale 1ns / 1ps

module ctrl_tb;

  localparam time PERIOD = 100;
  localparam time HALF   = PERIOD / 2;
  localparam time SETTLE = 5;
  localparam int  SEED   = 20240611;
  localparam int  CYCLES = 400;

  logic       clk  = 1'b0;
  logic       en   = 1'b0;
  logic       cmp  = 1'b1;
  logic [2:0] trim = 3'b011;
  logic       pump_en;
  logic [7:0] sel;
  logic       ready;

  int passed = 0;
  int failed = 0;
  int seed   = SEED;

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

  task automatic check(input string what, input logic ok);
    if (ok === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $error("%s (t = %0t, en = %b, cmp = %b, trim = %0d, pump_en = %b, sel = %b, ready = %b)",
             what, $time, en, cmp, trim, pump_en, sel, ready);
    end
  endtask

  task automatic check_known(input string what);
    // XOR reduction is x when any bit is x or z. $isunknown on a concatenation
    // gives wrong answers in Icarus 13, so it is not used here.
    check({what, ": output unknown"}, (^{pump_en, sel, ready}) !== 1'bx);
  endtask

  task automatic check_sel(input string what, input logic [2:0] code);
    check({what, ": sel not one-hot"}, $countones(sel) == 1);
    check({what, ": sel does not match trim"}, sel === 8'b1 << code);
  endtask

  // Moves to a given time after the next rising clock edge.
  task automatic after_rise(input time delay);
    @(posedge clk);
    #(delay);
  endtask

  // Runs en up from low and waits until the synchroniser has passed it.
  task automatic enable();
    after_rise(HALF + 20);
    en = 1'b1;
    repeat (2) @(posedge clk);
    #(SETTLE);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin : sequence_main
    logic       value;
    logic [2:0] code;
    logic [7:0] sel_before;
    logic       ready_expected;

    // reset with en low for two clocks
    repeat (2) @(posedge clk);
    #(SETTLE);
    check_known("reset");
    check("reset: pump_en set", pump_en === 1'b0);
    check("reset: ready set", ready === 1'b0);
    check_sel("reset", 3'b011);

    // synchroniser latency
    after_rise(30);
    en = 1'b1;
    #1;
    check("sync: pump_en before first edge", pump_en === 1'b0);
    after_rise(SETTLE);
    check("sync: pump_en after first edge", pump_en === 1'b0);
    #(HALF + 10);
    check("sync: pump_en in first low phase", pump_en === 1'b0);
    #(HALF - 10 - SETTLE - 1);
    check("sync: pump_en just before second edge", pump_en === 1'b0);
    after_rise(SETTLE);
    check("sync: pump_en after second edge", pump_en === 1'b1);
    check("sync: ready set while pumping", ready === 1'b0);
    check_known("sync");

    // pump_en follows cmp while clk is high and holds while it is low;
    // ready rises at the edge that ends the first skipped cycle
    ready_expected = 1'b0;
    repeat (CYCLES) begin
      value = $urandom(seed) % 2;
      after_rise(1 + $urandom(seed) % 9);
      check("ready: wrong after the edge", ready === ready_expected);
      cmp = value;
      #(20 - 1);
      check("latch: pump_en does not follow cmp in high phase", pump_en === value);
      #(HALF - 20 + 5);
      check("latch: pump_en changed at falling edge", pump_en === value);
      #(HALF - 5 - 11);
      check("latch: pump_en not held in low phase", pump_en === value);
      ready_expected = ready_expected | !value;
    end

    // cmp moving in the low phase must not reach pump_en
    repeat (8) begin
      value = $urandom(seed) % 2;
      after_rise(5);
      cmp = value;
      #(HALF + 5);
      cmp = ~value;
      #10;
      check("hold: pump_en followed cmp in low phase", pump_en === value);
      cmp = value;
      #(HALF - 30);
      check("hold: pump_en lost its value", pump_en === value);
    end

    // tap select, every code, taken at the next rising edge
    for (int index = 0; index < 8; index++) begin
      code = 3'(index + 5);
      sel_before = sel;
      after_rise(20);
      trim = code;
      #10;
      check("tap: sel moved before the clock", sel === sel_before);
      after_rise(SETTLE);
      check_sel("tap", code);
    end
    after_rise(20);
    trim = 3'b011;
    after_rise(SETTLE);
    check_sel("tap default", 3'b011);

    // disable in the high phase with pump_en set
    cmp = 1'b1;
    after_rise(20);
    check("disable: pump_en not set before en falls", pump_en === 1'b1);
    en = 1'b0;
    #(SETTLE);
    check("disable: pump_en cleared between edges", pump_en === 1'b1);
    check("disable: ready not cleared at once", ready === 1'b0);
    #(HALF);
    check("disable: pump_en cleared in the low phase", pump_en === 1'b1);
    after_rise(SETTLE);
    check("disable: pump_en not cleared at the next edge", pump_en === 1'b0);
    check_sel("disable", 3'b011);

    // held while disabled, tap still loaded by the clock
    repeat (6) begin
      after_rise(SETTLE);
      check("disabled: pump_en set at rising edge", pump_en === 1'b0);
      check("disabled: ready set", ready === 1'b0);
      check_sel("disabled", trim);
      #(HALF);
      check("disabled: pump_en set in low phase", pump_en === 1'b0);
    end
    after_rise(20);
    trim = 3'b110;
    after_rise(SETTLE);
    check_sel("disabled trim change", 3'b110);
    after_rise(20);
    trim = 3'b011;
    after_rise(SETTLE);
    check_sel("disabled trim back", 3'b011);

    // re-enable in the low phase
    after_rise(HALF + 20);
    en = 1'b1;
    after_rise(SETTLE);
    check("re-enable: pump_en after first edge", pump_en === 1'b0);
    after_rise(SETTLE);
    check("re-enable: pump_en after second edge", pump_en === 1'b1);
    check("re-enable: ready set while pumping", ready === 1'b0);

    // disable in the low phase while pump_en is held high
    after_rise(HALF + 10);
    check("low disable: pump_en not held", pump_en === 1'b1);
    en = 1'b0;
    #(SETTLE);
    check("low disable: pump_en cleared in the low phase", pump_en === 1'b1);
    #(HALF - 10 - SETTLE - 1);
    check("low disable: pump_en cleared before the next edge", pump_en === 1'b1);
    after_rise(SETTLE);
    check("low disable: pump_en not cleared at the next edge", pump_en === 1'b0);

    // en pulse shorter than a clock period is lost
    after_rise(HALF + 10);
    en = 1'b1;
    #20;
    en = 1'b0;
    repeat (3) begin
      after_rise(SETTLE);
      check("short en: pump_en set", pump_en === 1'b0);
      check("short en: ready set", ready === 1'b0);
    end

    // enabled with cmp low stays off and is ready after one skipped cycle
    enable();
    cmp = 1'b0;
    check("cmp low: ready before the skipped cycle ends", ready === 1'b0);
    repeat (4) begin
      after_rise(20);
      check("cmp low: pump_en set", pump_en === 1'b0);
      check("cmp low: ready not set", ready === 1'b1);
    end
    check_known("end");

    // ready held through pumped cycles, cleared by en low
    cmp = 1'b1;
    after_rise(20);
    check("ready: lost on a pumped cycle", ready === 1'b1);
    en = 1'b0;
    #(SETTLE);
    check("ready: not cleared by en low", ready === 1'b0);

    if (failed > 0) begin
      $fatal(1, "%0d checks failed", failed);
    end
    $finish;
  end

  final begin
    $display("%0d passed, %0d failed", passed, failed);
  end

endmodule
