// =============================================================================
// pump_loop_tb.sv  Pump model regulating under ccp_ctrl, load segments
// =============================================================================

`timescale 1ns / 1ps

module pump_loop_tb;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [2:0] trim;
  logic       pump_en;
  logic [7:0] sel;
  logic       cmp;
  real        vdd;
  real        iload;
  real        vout;
  real        vmid;
  real        idd;

  integer code;
  integer segments;
  real    settle_us;
  real    segment_us;
  real    loads [0:7];

  integer pumped;
  integer cycles;
  logic   counting = 1'b0;

  ccp_ctrl ctrl (
    .clk     (clk),
    .en      (en),
    .cmp     (cmp),
    .trim    (trim),
    .pump_en (pump_en),
    .sel     (sel)
  );

  ccp_pump pump (.*);

  always #50 clk = ~clk;

  // Pumped cycles
  always @(negedge clk) begin
    if (counting) begin
      cycles = cycles + 1;
      if (pump_en === 1'b1)
        pumped = pumped + 1;
    end
  end

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      vdd = 1.8;
    if (!$value$plusargs("code=%d", code))
      code = 3;
    if (!$value$plusargs("segments=%d", segments))
      segments = 1;
    if (!$value$plusargs("settle_us=%f", settle_us))
      settle_us = 40.0;
    if (!$value$plusargs("segment_us=%f", segment_us))
      segment_us = 20.0;
    // a load not given is the one before it
    for (int k = 0; k < 8; k++) begin
      real given;
      if ($value$plusargs($sformatf("load%0d=%%f", k), given))
        loads[k] = given;
      else
        loads[k] = (k == 0) ? 20e-6 : loads[k - 1];
    end
    if (segments < 1 || segments > 8) begin
      $display("ERROR: segments must be 1 to 8");
      $finish;
    end
    trim  = code[2:0];
    iload = loads[0];
  end

  // ---------------------------------------------------------------------------
  // Segments
  // ---------------------------------------------------------------------------

  // EN is held low for three clocks, so that the tap register is loaded, and
  // then rises away from a clock edge. Each segment reports its extremes over
  // the whole segment and its means over the second half.
  initial begin : run
    real sum_vout;
    real sum_idd;
    real low;
    real high;
    real low_late;
    real high_late;
    integer samples;
    integer segment;
    integer step;
    integer steps;

    #325 en = 1'b1;
    #(settle_us * 1000.0);

    steps = $rtoi(segment_us * 1000.0);
    for (segment = 0; segment < segments; segment = segment + 1) begin
      iload     = loads[segment];
      low       = 1e9;
      high      = -1e9;
      low_late  = 1e9;
      high_late = -1e9;
      sum_vout  = 0.0;
      sum_idd   = 0.0;
      samples   = 0;
      for (step = 0; step < steps; step = step + 1) begin
        #1;
        if (step == steps / 2) begin
          pumped   = 0;
          cycles   = 0;
          counting = 1'b1;
        end
        low  = (vout < low) ? vout : low;
        high = (vout > high) ? vout : high;
        if (step >= steps / 2) begin
          low_late  = (vout < low_late) ? vout : low_late;
          high_late = (vout > high_late) ? vout : high_late;
          sum_vout  = sum_vout + vout;
          sum_idd   = sum_idd + idd;
          samples   = samples + 1;
        end
      end
      counting = 1'b0;
      $display("segment %0d load_ua %.3f vout %.6f ripple_mv %.3f vmin %.6f vmax %.6f duty_pct %.2f idd_ua %.4f eff_pct %.3f",
               segment, 1e6 * iload, sum_vout / samples, 1e3 * (high_late - low_late),
               low, high, 100.0 * pumped / cycles, 1e6 * sum_idd / samples,
               100.0 * (sum_vout / samples) * iload / (vdd * sum_idd / samples));
    end
    $finish;
  end

endmodule
