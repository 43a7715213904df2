// =============================================================================
// ccp_pump.sv  Real-number model of the ccp pumps, divider and comparator
// =============================================================================

`timescale 1ns / 1ps

module ccp_pump #(
  // Two stages for ccp, three for ccp3
  parameter int  STAGES  = 2,
  // Defaults from the model bench at tt, sign-off run of e095a36
  // Stage 1, VDD to VMID
  parameter real A1      = 0.99414,
  parameter real C1      = 9.507e-12,
  parameter real QREV1   = 34.92e-15,
  parameter real QIN1    = -3.14e-15,
  parameter real QBP1    = 795.61e-15,
  // Stage 2, VMID to VOUT (V1 to V2 in ccp3)
  parameter real A2      = 0.99486,
  parameter real C2      = 9.435e-12,
  parameter real QREV2   = 32.95e-15,
  parameter real QIN2    = -2.83e-15,
  parameter real QBP2    = 780.36e-15,
  // Stage 3, V2 to VOUT in ccp3; the same cell as stage 2, with its values
  parameter real A3      = 0.99486,
  parameter real C3      = 9.435e-12,
  parameter real QREV3   = 32.95e-15,
  parameter real QIN3    = -2.83e-15,
  parameter real QBP3    = 780.36e-15,
  // Clock path, replicas and comparator
  parameter real QCLK    = 156.98e-15,
  parameter real IIDLE   = 17.58e-6,
  // Output
  parameter real CTOTAL  = 112.65e-12,
  parameter real RDIV    = 1.1183e6,
  // Divider and comparator
  parameter real RATIO0  = 0.32787,
  parameter real RATIO1  = 0.31853,
  parameter real RATIO2  = 0.31014,
  parameter real RATIO3  = 0.30169,
  parameter real RATIO4  = 0.29427,
  parameter real RATIO5  = 0.28683,
  parameter real RATIO6  = 0.27938,
  parameter real RATIO7  = 0.27298,
  parameter real VREF    = 1.2,
  parameter real VOFFSET = 1.215e-3
) (
  input  logic       clk,
  input  logic       pump_en,
  input  logic [7:0] sel,
  input  real        vdd,
  input  real        iload,
  output logic       cmp,
  output real        vout,
  output real        vmid,
  output real        idd
);

  // Set at declaration, so that a load change at time 0 finds them
  int  stages      = STAGES;
  real a    [1:3] = '{A1, A2, A3};
  real c    [1:3] = '{C1, C2, C3};
  real qrev [1:3] = '{QREV1, QREV2, QREV3};
  real qin  [1:3] = '{QIN1, QIN2, QIN3};
  real qbp  [1:3] = '{QBP1, QBP2, QBP3};

  real qclk    = QCLK;
  real iidle   = IIDLE;
  real ctotal  = CTOTAL;
  real rdiv    = RDIV;
  real vref    = VREF;
  real voffset = VOFFSET;
  real tick_ns = 0.0;
  real ratio [0:7];

  real  t_last   = 0.0;
  real  t_period = 0.0;
  real  load_now = 0.0;
  real  q_supply = 0.0;
  logic flipped  = 1'b0;

  // ---------------------------------------------------------------------------
  // Parameters, each replaced by a plusarg of its name in lower case
  // ---------------------------------------------------------------------------

  function automatic real given(input string name, input real value);
    real found;
    if ($value$plusargs({name, "=%f"}, found))
      return found;
    return value;
  endfunction

  initial begin
    void'($value$plusargs("stages=%d", stages));
    if (stages < 2 || stages > 3)
      $fatal(1, "ccp_pump: stages must be 2 or 3, not %0d", stages);
    for (int k = 1; k <= 3; k++) begin
      a[k]    = given($sformatf("a%0d", k), a[k]);
      c[k]    = given($sformatf("c%0d", k), c[k]);
      qrev[k] = given($sformatf("qrev%0d", k), qrev[k]);
      qin[k]  = given($sformatf("qin%0d", k), qin[k]);
      qbp[k]  = given($sformatf("qbp%0d", k), qbp[k]);
    end
    qclk     = given("qclk", qclk);
    iidle    = given("iidle", iidle);
    ctotal   = given("ctotal", ctotal);
    rdiv     = given("rdiv", rdiv);
    vref     = given("vref", vref);
    voffset  = given("voffset", voffset);
    tick_ns  = given("tick_ns", tick_ns);
    ratio[0] = given("ratio0", RATIO0);
    ratio[1] = given("ratio1", RATIO1);
    ratio[2] = given("ratio2", RATIO2);
    ratio[3] = given("ratio3", RATIO3);
    ratio[4] = given("ratio4", RATIO4);
    ratio[5] = given("ratio5", RATIO5);
    ratio[6] = given("ratio6", RATIO6);
    ratio[7] = given("ratio7", RATIO7);

    vout = 0.0;
    vmid = 0.0;
    idd  = 0.0;
    cmp  = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Discharge through the divider and the load
  // ---------------------------------------------------------------------------

  // dVOUT/dt = -(I + VOUT/R)/C, exact over the time since the last update.
  // The share of the way to the final value is taken from its series when
  // small, because 1 - exp(-x) loses its digits there and the large R of a
  // test would then drift the output. The load sinks no current below ground.
  task automatic discharge;
    real x;
    real share;
    x = ($realtime - t_last) * 1e-9 / (rdiv * ctotal);
    if (x < 1e-4)
      share = x * (1.0 - x / 2.0 + x * x / 6.0);
    else
      share = 1.0 - $exp(-x);
    vout = vout * (1.0 - share) - load_now * rdiv * share;
    if (vout < 0.0)
      vout = 0.0;
    t_last = $realtime;
  endtask

  // The load current in force since the last update is used up to now
  always @(iload) begin
    discharge;
    load_now = iload;
  end

  // A load set at time 0 makes no change of iload, so it is read here too
  initial begin
    #0;
    load_now = iload;
    if (tick_ns > 0.0)
      forever #(tick_ns) discharge;
  end

  // ---------------------------------------------------------------------------
  // Packet
  // ---------------------------------------------------------------------------

  // Stage k delivers q_k = C_k (v_(k-1) + A_k VDD - v_k) - QREV_k and draws
  // QIN_k more than it delivers. The inner nodes hold no charge of their own,
  // so each stage passes the last stage's packet plus the extra input charge
  // of the stages after it:
  //
  //   q_k = q_N + sum_{j>k} QIN_j
  //   q_N = [VDD (1 + sum_k A_k) - VOUT
  //          - sum_k (QREV_k + sum_{j>k} QIN_j) / C_k] / sum_k 1/C_k
  //
  // VMID is v_1, the output of stage 1.
  task automatic packet;
    real q [1:3];
    real gain;
    real loss;
    real elastance;
    real later_qin;

    gain      = 1.0;
    loss      = 0.0;
    elastance = 0.0;
    later_qin = 0.0;
    for (int k = stages; k >= 1; k--) begin
      gain      = gain + a[k];
      loss      = loss + (qrev[k] + later_qin) / c[k];
      elastance = elastance + 1.0 / c[k];
      later_qin = later_qin + qin[k];
    end
    q[stages] = (vdd * gain - vout - loss) / elastance;
    for (int k = stages - 1; k >= 1; k--)
      q[k] = q[k + 1] + qin[k + 1];

    vmid = vdd + a[1] * vdd - (q[1] + qrev[1]) / c[1];
    vout = vout + q[stages] / ctotal;

    // stage 1's input, every stage's plates, the clock path
    q_supply = q_supply + q[1] + qin[1] + qclk;
    for (int k = 1; k <= stages; k++)
      q_supply = q_supply + q[k] + qbp[k];
  endtask

  // ---------------------------------------------------------------------------
  // Comparator and phases
  // ---------------------------------------------------------------------------

  function automatic real tap_ratio(input logic [7:0] code);
    case (code)
      8'b0000_0001: return ratio[0];
      8'b0000_0010: return ratio[1];
      8'b0000_0100: return ratio[2];
      8'b0000_1000: return ratio[3];
      8'b0001_0000: return ratio[4];
      8'b0010_0000: return ratio[5];
      8'b0100_0000: return ratio[6];
      8'b1000_0000: return ratio[7];
      default:      return -1.0;
    endcase
  endfunction

  // TAP is sampled before the packet of the same edge moves VOUT. Its 4 ns
  // time constant is left out, because the last packet lies 50 ns back.
  // With no tap or several taps closed, CMP is unknown.
  always @(posedge clk) begin
    real ratio_now;
    discharge;
    ratio_now = tap_ratio(sel);
    if (ratio_now < 0.0)
      cmp <= 1'bx;
    else
      cmp <= (ratio_now * vout < vref + voffset);
    if (flipped) begin
      packet;
      flipped = 1'b0;
    end
    if (t_period > 0.0)
      idd = q_supply / (($realtime - t_period) * 1e-9) + iidle;
    q_supply = 0.0;
    t_period = $realtime;
  end

  // Phases flip at the falling edge while PUMP_EN is high, and back at the
  // next rising edge
  always @(negedge clk) begin
    discharge;
    if (pump_en === 1'b1) begin
      packet;
      flipped = 1'b1;
    end
  end

endmodule
