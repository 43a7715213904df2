// =============================================================================
// logic_tb.sv  ccp_ctrl closed around the pump model
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;

  // Clock and load
  localparam time PERIOD = 100;
  localparam time HALF   = PERIOD / 2;
  localparam time SETTLE = 5;
  localparam real VDD    = 1.8;
  localparam real ILOAD  = 20e-6;

  // Output levels
  localparam logic [2:0] CODE_DEFAULT  = 3'b011;
  localparam real        LEVEL_DEFAULT = 4.0;
  localparam real        LEVEL_STEP    = 0.1;
  localparam real        TOLERANCE     = 0.12;
  localparam real        STEP_MIN      = 0.07;
  localparam real        STEP_MAX      = 0.13;

  // Run lengths in clock cycles
  localparam int SETTLE_CYCLES  = 100;
  localparam int MEASURE_CYCLES = 100;
  localparam int DISABLE_CYCLES = 30;
  localparam int SYNC_EDGES     = 2;

  // Check groups
  localparam int POWER_UP   = 0;
  localparam int REGULATION = 1;
  localparam int SKIPPING   = 2;
  localparam int READY      = 3;
  localparam int TRIM       = 4;
  localparam int REENABLE   = 5;
  localparam int GROUPS     = 6;

  logic       clk  = 1'b0;
  logic       en   = 1'b0;
  logic [2:0] trim = CODE_DEFAULT;
  logic       cmp;
  logic       pump_en;
  logic [7:0] sel;
  logic       ready;
  real        vdd   = VDD;
  real        iload = ILOAD;
  real        vout;
  real        vmid;
  real        idd;

  int passed [GROUPS];
  int failed [GROUPS];

  ccp_ctrl dut (
    .clk     (clk),
    .en      (en),
    .cmp     (cmp),
    .trim    (trim),
    .pump_en (pump_en),
    .sel     (sel),
    .ready   (ready)
  );

  ccp_pump pump (
    .clk     (clk),
    .pump_en (pump_en),
    .sel     (sel),
    .vdd     (vdd),
    .iload   (iload),
    .cmp     (cmp),
    .vout    (vout),
    .vmid    (vmid),
    .idd     (idd)
  );

  always #(HALF) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  function automatic string group_name(input int group);
    case (group)
      POWER_UP:   return "power-up";
      REGULATION: return "regulation";
      SKIPPING:   return "skipping";
      READY:      return "ready";
      TRIM:       return "trim";
      default:    return "re-enable";
    endcase
  endfunction

  function automatic real level(input logic [2:0] code);
    return LEVEL_DEFAULT + LEVEL_STEP * (real'(code) - real'(CODE_DEFAULT));
  endfunction

  task automatic check(input int group, input string what, input logic ok);
    if (ok === 1'b1) begin
      passed[group]++;
    end else begin
      failed[group]++;
      $error("%s: %s (t = %0t, en = %b, cmp = %b, trim = %0d, pump_en = %b, sel = %b, ready = %b, vout = %.4f V)",
             group_name(group), what, $time, en, cmp, trim, pump_en, sel, ready, vout);
    end
  endtask

  task automatic after_rise(input time delay);
    @(posedge clk);
    #(delay);
  endtask

  // ---------------------------------------------------------------------------
  // Cycle monitor
  // ---------------------------------------------------------------------------

  // enabled_edges counts the rising edges seen with EN high, so the
  // synchroniser has passed EN once it reaches SYNC_EDGES. skipped records a
  // skipped cycle since EN rose, which is what READY must follow.
  logic watching = 1'b0;
  int   enabled_edges = 0;
  logic skipped = 1'b0;
  int   pumped_cycles = 0;
  int   skipped_cycles = 0;
  real  vout_peak = 0.0;

  always @(posedge clk) begin
    enabled_edges = en ? enabled_edges + 1 : 0;
    #(SETTLE);
    if (watching) begin
      check(READY, "ready does not follow the first skipped cycle", ready === (en && skipped));
      check(TRIM, "sel does not match trim", sel === 8'b1 << trim);
    end
  end

  always @(negedge clk) begin
    #1;
    if (watching) begin
      if (enabled_edges < SYNC_EDGES) begin
        check(SKIPPING, "pumped before the synchroniser passed en", pump_en === 1'b0);
      end else begin
        check(SKIPPING, "pump_en unknown in a synchronised cycle", ^pump_en !== 1'bx);
        check(SKIPPING, "pump_en differs from the decision of its cycle", pump_en === cmp);
        if (pump_en === 1'b1) begin
          pumped_cycles++;
        end else if (pump_en === 1'b0) begin
          skipped_cycles++;
          if (en)
            skipped = 1'b1;
        end
      end
    end
  end

  // The latch is transparent while clk is high, and en_sync falls at a rising edge
  always @(pump_en) begin
    if (watching)
      check(SKIPPING, "pump_en changed while clk was low", clk === 1'b1);
  end

  always @(negedge en) begin
    skipped = 1'b0;
    #1;
    if (watching)
      check(READY, "ready not cleared at once by en low", ready === 1'b0);
  end

  always @(posedge ready) begin
    if (watching)
      check(READY, "ready set before vout reached regulation", vout_peak >= level(trim) - TOLERANCE);
  end

  // ---------------------------------------------------------------------------
  // Output sampling
  // ---------------------------------------------------------------------------

  // Sampled between whole nanoseconds, away from the clock edges where the
  // model updates vout.
  logic measuring = 1'b0;
  real  vout_sum = 0.0;
  int   vout_samples = 0;

  initial begin
    #0.5;
    forever begin
      if (vout > vout_peak)
        vout_peak = vout;
      if (measuring) begin
        vout_sum += vout;
        vout_samples++;
      end
      #1;
    end
  end

  task automatic measure(output real mean);
    vout_sum       = 0.0;
    vout_samples   = 0;
    pumped_cycles  = 0;
    skipped_cycles = 0;
    measuring      = 1'b1;
    repeat (MEASURE_CYCLES) @(posedge clk);
    measuring = 1'b0;
    mean = vout_sum / vout_samples;
    $display("code %0d: vout_mean = %.4f V, %0d pumped, %0d skipped", trim, mean,
             pumped_cycles, skipped_cycles);
    check(REGULATION, "mean vout outside its code's level",
          mean >= level(trim) - TOLERANCE && mean <= level(trim) + TOLERANCE);
    check(SKIPPING, "no skipped cycle in regulation", skipped_cycles > 0);
    check(SKIPPING, "no pumped cycle in regulation", pumped_cycles > 0);
  endtask

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------

  task automatic enable();
    after_rise(HALF + 20);
    vout_peak = vout;
    en = 1'b1;
  endtask

  task automatic change_trim(input logic [2:0] code);
    logic [7:0] sel_before;
    after_rise(20);
    sel_before = sel;
    trim = code;
    #10;
    check(TRIM, "sel moved before the clock", sel === sel_before);
    after_rise(SETTLE);
    check(TRIM, "trim not taken at the next clock", sel === 8'b1 << code);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin : sequence_main
    real mean [8];
    real vout_disabled;
    int  edges;

    // power-up with en low for two clocks
    repeat (2) @(posedge clk);
    #(SETTLE);
    check(POWER_UP, "pump_en unknown", ^pump_en !== 1'bx);
    check(POWER_UP, "sel unknown", ^sel !== 1'bx);
    check(POWER_UP, "ready unknown", ^ready !== 1'bx);
    check(POWER_UP, "sel not one-hot", $countones(sel) == 1);
    check(POWER_UP, "sel does not match trim", sel === 8'b1 << trim);
    check(POWER_UP, "pump_en set", pump_en === 1'b0);
    check(POWER_UP, "ready set", ready === 1'b0);
    watching = 1'b1;
    repeat (4) @(posedge clk);

    // start-up at the default code
    enable();
    repeat (SETTLE_CYCLES) @(posedge clk);
    check(READY, "ready not set after start-up", ready === 1'b1);
    measure(mean[CODE_DEFAULT]);

    // every code, each taken from the one before
    for (int code = 0; code < 8; code++) begin
      change_trim(3'(code));
      repeat (SETTLE_CYCLES) @(posedge clk);
      measure(mean[code]);
    end
    for (int code = 1; code < 8; code++) begin
      check(REGULATION, "codes not monotonic", mean[code] > mean[code - 1]);
      check(REGULATION, "step between codes out of range",
            mean[code] - mean[code - 1] >= STEP_MIN && mean[code] - mean[code - 1] <= STEP_MAX);
    end

    // disable in the high phase and let the output decay
    change_trim(CODE_DEFAULT);
    repeat (SETTLE_CYCLES) @(posedge clk);
    after_rise(20);
    en = 1'b0;
    repeat (DISABLE_CYCLES) begin
      after_rise(SETTLE);
      check(REENABLE, "pump_en set while disabled", pump_en === 1'b0);
      check(REENABLE, "tap not held while disabled", sel === 8'b1 << trim);
    end
    vout_disabled = vout;
    $display("vout after %0d disabled cycles = %.4f V", DISABLE_CYCLES, vout_disabled);
    check(REENABLE, "vout did not decay while disabled", vout_disabled < level(trim) - TOLERANCE);
    check(REENABLE, "comparator does not see the decayed output", cmp === 1'b1);

    // re-enable in the low phase: the first synchronised cycle pumps
    enable();
    edges = 0;
    do begin
      @(posedge clk);
      edges++;
      @(negedge clk);
      #1;
    end while (pump_en !== 1'b1 && edges < 4 * SYNC_EDGES);
    $display("first pumped cycle after re-enable at rising edge %0d", edges);
    check(REENABLE, "first pumped cycle not the first synchronised one", edges == SYNC_EDGES);

    repeat (SETTLE_CYCLES) @(posedge clk);
    check(REENABLE, "ready not set again after re-enable", ready === 1'b1);
    measure(mean[CODE_DEFAULT]);
    check(REENABLE, "vout not back in regulation after re-enable",
          mean[CODE_DEFAULT] >= level(trim) - TOLERANCE && mean[CODE_DEFAULT] <= level(trim) + TOLERANCE);

    // summary
    begin
      int checks;
      int failures;
      checks   = 0;
      failures = 0;
      for (int group = 0; group < GROUPS; group++) begin
        $display("%-12s %6d passed %6d failed", group_name(group), passed[group], failed[group]);
        checks   += passed[group] + failed[group];
        failures += failed[group];
      end
      $display("checks = %0d", checks);
      $display("failures = %0d", failures);
    end
    $finish;
  end

endmodule
