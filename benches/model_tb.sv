// ---------------------------------------------------------------------------
// model_tb.sv         Tone and wake testbench of the channel model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_tb #(
  // model
  parameter real CIN     = 4.0e-12,
  parameter real CF      = 0.4e-12,
  parameter real CD      = 2.8e-12,
  parameter real CP      = 1.0e-12,
  parameter real CS      = 50.0e-12,
  parameter real A0      = 1000.0,
  parameter real GBW     = 45.0e6,
  parameter real GM_STAB = 1.2e-9,
  parameter real F_STAB  = 4.0e3,
  parameter real RD      = 2.0e9,
  parameter real T_BIAS    = 4.7e-6,
  parameter real V_BYPASS  = 0.0,
  parameter real TAU_BOOST = 4.3e-6,
  parameter real V_RELEASE = 0.0,
  parameter real VOCM    = 0.9,
  parameter real STEP_NS = 10.0,

  // supply and drive, volts and hertz
  parameter real VDD       = 1.8,
  parameter real VCM       = 0.9,
  parameter real FREQ      = 25.0e3,
  parameter real AMPLITUDE = 0.06,
  parameter real TONE_NS   = 1.0e12,

  // host, ns
  parameter real CLOCK_NS  = 1000.0,
  parameter int  CLOCKS    = 180,
  parameter real RESET_NS  = 15000.0,
  parameter real ENABLE_NS = 30000.0,

  // record
  parameter real STOP_NS        = 440000.0,
  parameter real SAMPLE_FROM_NS = 0.0,
  parameter int  SAMPLE_STEPS   = 10
) ();

  localparam real PI = 3.141592653589793;

  real  vdd, vss, inp, inn, outp, outn;
  logic en, clk, rst_n, ready;

  petacap_model #(
    .CIN(CIN), .CF(CF), .CD(CD), .CP(CP), .CS(CS), .A0(A0), .GBW(GBW),
    .GM_STAB(GM_STAB), .F_STAB(F_STAB), .RD(RD), .T_BIAS(T_BIAS), .V_BYPASS(V_BYPASS),
    .TAU_BOOST(TAU_BOOST), .V_RELEASE(V_RELEASE), .VOCM(VOCM), .STEP_NS(STEP_NS)
  ) dut (
    .vdd, .vss, .inp, .inn, .outp, .outn, .en, .clk, .rst_n, .ready
  );

  // ---------------------------------------------------------------------------
  // Host
  // ---------------------------------------------------------------------------
  initial begin
    clk = 1'b0;
    #(CLOCK_NS / 2.0);
    repeat (CLOCKS) begin
      clk = 1'b1;
      #(CLOCK_NS / 2.0);
      clk = 1'b0;
      #(CLOCK_NS / 2.0);
    end
  end

  initial begin
    rst_n = 1'b0;
    en    = 1'b0;
    #(RESET_NS) rst_n = 1'b1;
    #(ENABLE_NS - RESET_NS) en = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Drive and record
  // ---------------------------------------------------------------------------
  function automatic real drive(input real time_ns);
    if (time_ns >= TONE_NS) return 0.0;
    return AMPLITUDE * $sin(2.0 * PI * FREQ * time_ns * 1.0e-9);
  endfunction

  // The inputs change half a step ahead of the model's own steps, to their
  // value at its next step, so the model reads each input at the time it
  // stands for and no race decides the order.
  string  path;
  integer file;
  longint step;
  real    vin;

  initial begin
    if (!$value$plusargs("record=%s", path)) $fatal(1, "model_tb: no +record=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
    $fdisplay(file, "time vin vout ready");

    vdd = VDD;
    vss = 0.0;
    vin = 0.0;
    inp = VCM;
    inn = VCM;
    #(STEP_NS / 2.0);

    for (step = 0; step * STEP_NS <= STOP_NS; step++) begin
      if (step * STEP_NS >= SAMPLE_FROM_NS
          && (step % SAMPLE_STEPS == 0 || (step + 1) * STEP_NS > STOP_NS))
        $fdisplay(file, "%.12e %.12e %.12e %0d", step * STEP_NS * 1.0e-9, vin, outp - outn,
                  ready === 1'b1);
      vin = drive((step + 1) * STEP_NS);
      inp = VCM + vin / 2.0;
      inn = VCM - vin / 2.0;
      #(STEP_NS);
    end
    $fclose(file);
    $finish;
  end

endmodule
