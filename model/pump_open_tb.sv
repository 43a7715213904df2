// =============================================================================
// pump_open_tb.sv  Open-loop output of the pump model
// =============================================================================

`timescale 1ns / 1ps

module pump_open_tb;

  logic       clk = 1'b0;
  logic       pump_en = 1'b0;
  logic [7:0] sel = 8'b0000_1000;
  real        vdd;
  real        iload;
  logic       cmp;
  real        vout;
  real        vmid;
  real        idd;

  real run_us;
  real sum_vout;
  real sum_vmid;
  real sum_idd;
  integer samples;

  ccp_pump dut (.*);

  always #50 clk = ~clk;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      vdd = 1.8;
    if (!$value$plusargs("iload=%f", iload))
      iload = 20e-6;
    if (!$value$plusargs("run_us=%f", run_us))
      run_us = 30.0;

    // PUMP_EN rises while CLK is high, as the controller's latch moves it
    #110 pump_en = 1'b1;

    // Averages over the last 2 us, every nanosecond
    #((run_us - 2.0) * 1000.0 - 110.0);
    sum_vout = 0.0;
    sum_vmid = 0.0;
    sum_idd  = 0.0;
    samples  = 0;
    repeat (2000) begin
      #1;
      sum_vout = sum_vout + vout;
      sum_vmid = sum_vmid + vmid;
      sum_idd  = sum_idd + idd;
      samples  = samples + 1;
    end
    $display("vout_model = %.6f", sum_vout / samples);
    $display("vmid_model = %.6f", sum_vmid / samples);
    $display("idd_model_ua = %.4f", 1e6 * sum_idd / samples);
    $finish;
  end

endmodule
