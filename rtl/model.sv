// ---------------------------------------------------------------------------
// model.sv            Petacap channel, real-number model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module petacap_model #(
  // capacitors, farads, one side
  parameter real CIN     = 4.0e-12,
  parameter real CF      = 0.4e-12,
  parameter real CD      = 2.8e-12,
  parameter real CP      = 1.0e-12,
  parameter real CS      = 50.0e-12,

  // main amplifier in its feedback network
  parameter real A0      = 1000.0,
  parameter real GBW     = 45.0e6,

  // stabilizer: one stab_ota's transconductance and its lag, pseudo-resistor
  parameter real GM_STAB = 1.2e-9,
  parameter real F_STAB  = 4.0e3,
  parameter real RD      = 2.0e9,

  // Wake, refitted at each corner by the model_wake block run of
  // benches/model.py. The defaults are the tt fit. Fits on nominal devices,
  // signoff sim signoff/petacap.toml model --corner CORNER -j 1:
  //                                      tt       slow_cold  fast_hot
  parameter real T_BIAS    = 4.7e-6,   // 4.72     5.40       4.11     us
  parameter real V_BYPASS  = 0.0,      // 0.011    0.073      0.025    mV
  parameter real TAU_BOOST = 4.3e-6,   // 4.34     5.85       3.23     us
  parameter real V_RELEASE = 0.0,      // 0.0021   0.0012     0.0032   mV

  // levels, volts; time step, ns
  parameter real VOCM    = 0.9,
  parameter real STEP_NS = 10.0,

  // sequencer counts
  parameter int  BIAS_CYCLES   = 32,
  parameter int  BYPASS_CYCLES = 48
) (
  input  real  vdd,
  input  real  vss,
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  input  logic en,
  input  logic clk,
  input  logic rst_n,
  output logic ready
);

  // ---------------------------------------------------------------------------
  // Sequencer, the same RTL as the chip's
  // ---------------------------------------------------------------------------
  logic bias_en, precharge, bypass;

  seq #(.BIAS_CYCLES(BIAS_CYCLES), .BYPASS_CYCLES(BYPASS_CYCLES)) sequencer (
    .clk, .rst_n, .en, .bias_en, .precharge, .bypass, .ready
  );

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real PI    = 3.141592653589793;
  localparam real DT    = STEP_NS * 1.0e-9;
  localparam real CTOT  = CIN + CF + CD + CP;
  localparam real BETA  = CF / CTOT;

  // closed main loop: one OTA pole at GBW / A0, moved up by the loop gain
  localparam real W_OTA = 2.0 * PI * GBW / A0;
  localparam real W_CL  = W_OTA * (1.0 + A0 * BETA);
  localparam real K     = W_CL * DT / 2.0;

  // The stab_ota's mirrors run at a few nA, so its current lags its input
  // well inside the band. One pole at F_STAB stands for that lag, because
  // a flat Gm makes the stabilizer's phase lead at 8 kHz several times too
  // large.
  localparam real KS    = 2.0 * PI * F_STAB * DT / 2.0;

  // ---------------------------------------------------------------------------
  // Differential state
  // ---------------------------------------------------------------------------
  // vin    inp - inn, at the pins
  // vout   outp - outn
  // vsum   sump - sumn, the summing nodes
  // vshunt vsp - vsn, the shunt nodes
  // qrd    charge through the pseudo-resistors since release
  // target output the charge balance asks for, before the loop's lag
  // istab  stabilizer current into the shunt nodes, after its lag
  real vin, vout, vsum, vshunt, qrd, istab;
  real target, target_last, vout_last;

  // wake: time since bias_en rose, and whether RUN has begun
  real  bias_age;
  logic bias_up, released;

  localparam real CF_EFF = CF + CTOT / A0;
  localparam real DECAY  = $exp(-DT / TAU_BOOST);

  task automatic hold();
    vout        = 0.0;
    vsum        = 0.0;
    vshunt      = 0.0;
    qrd         = 0.0;
    istab       = 0.0;
    target_last = 0.0;
    vout_last   = 0.0;
  endtask

  // The offset left at release stays on the summing nodes as charge, which
  // the stabilizer then removes at its own slow rate in RUN.
  task automatic enter_run(input real vstart);
    hold();
    vout        = vstart + V_RELEASE;
    qrd         = -CF_EFF * vout;
    vsum        = -vout / A0;
    target_last = vout;
    vout_last   = vout;
    released    = 1'b1;
  endtask

  initial begin
    hold();
    bias_age = 0.0;
    bias_up  = 1'b0;
    released = 1'b0;
  end

  always #(STEP_NS) begin
    vin = inp - inn;

    // OFF, and BIAS until the bias has started: nothing amplifies
    if (!bias_en) begin
      bias_age = 0.0;
      bias_up  = 1'b0;
      released = 1'b0;
      hold();
    end else if (!bias_up) begin
      bias_age = bias_age + DT;
      bias_up  = bias_age >= T_BIAS;
      if (bias_up) vout = V_BYPASS;
    end

    if (bias_up) begin
      if (precharge) begin
        // BIAS: summing and shunt nodes on vsum_ref
        vout = V_BYPASS;
      end else if (bypass) begin
        // BYPASS: the boosted stabilizer's loop as one pole
        vout = vout * DECAY;
      end else begin
        if (!released) enter_run(vout);

        // summing-node charge is only what the pseudo-resistors passed:
        //   Cin (vin - vsum) + Cf (vout - vsum) + Cd (vshunt - vsum) - Cp vsum + qrd = 0
        // with vsum = -vout / A0
        target = -(CIN * vin + CD * vshunt + qrd) / CF_EFF;

        // main loop, first-order lag at W_CL by the trapezoidal rule
        vout = ((1.0 - K) * vout + K * (target + target_last)) / (1.0 + K);
        target_last = target;
        vsum = -vout / A0;

        // stabilizer: each stab_ota senses outp - outn and charges its shunt
        // node, which also feeds the summing node through Rd and Cd
        istab     = ((1.0 - KS) * istab + KS * 2.0 * GM_STAB * (vout + vout_last)) / (1.0 + KS);
        vout_last = vout;
        qrd       = qrd + (vshunt - vsum) / RD * DT;
        vshunt    = vshunt + (istab - (vshunt - vsum) / RD) / (CS + CD) * DT;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  function automatic real rail(input real level);
    return level > vdd ? vdd : (level < vss ? vss : level);
  endfunction

  // real outputs, so a plain always rather than always_comb
  always @* begin
    if (bias_up) begin
      outp = rail(vss + VOCM + vout / 2.0);
      outn = rail(vss + VOCM - vout / 2.0);
    end else begin
      outp = vss;
      outn = vss;
    end
  end

endmodule
