// ---------------------------------------------------------------------------
// seq_tb.sv           Sequencer and channel model, self-checking
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_tb;

  // ---------------------------------------------------------------------------
  // Sequence and tolerances
  // ---------------------------------------------------------------------------
  // Edge 1 is the first rising clk edge that samples en (or rst_n) high.
  localparam int         BIAS_EDGE   = 3;
  localparam int         BYPASS_EDGE = BIAS_EDGE + 32;
  localparam int         RUN_EDGE    = BYPASS_EDGE + 48;

  // {bias_en, precharge, bypass, ready}
  localparam logic [3:0] OFF         = 4'b0110;
  localparam logic [3:0] BIAS        = 4'b1110;
  localparam logic [3:0] BYPASS      = 4'b1010;
  localparam logic [3:0] RUN         = 4'b1001;

  localparam real        VDD         = 1.8;
  localparam real        VSS         = 0.0;
  localparam real        VOCM        = 0.9;
  localparam real        VIN_CM      = 0.9;
  localparam real        FREQ        = 25.0e3;
  localparam real        VIN_PEAK    = 0.06;      // differential, 0.6 V peak out
  localparam real        GAIN        = 10.0;
  localparam real        GAIN_TOL    = 0.05;      // relative
  localparam real        PHASE_TOL   = 3.0;       // deg
  localparam real        CM_TOL      = 0.05;      // V
  localparam real        HELD_TOL    = 0.02;      // V, differential before release
  localparam real        OFF_TOL     = 0.01;      // V, each output against vss
  localparam real        RESIDUAL    = 0.03;      // of the fitted amplitude
  localparam real        SETTLE_NS   = 100.0e3;   // after ready
  localparam real        OFF_NS      = 10.0e3;    // after en falls
  localparam int         FIT_PERIODS = 4;
  localparam real        SAMPLE_NS   = 100.0;
  localparam int         FIT_SAMPLES = int'(FIT_PERIODS / FREQ / (SAMPLE_NS * 1.0e-9));
  localparam real        PI          = 3.141592653589793;

  localparam realtime    WATCHDOG_NS = 60.0e6;

  // ---------------------------------------------------------------------------
  // Stimulus and devices
  // ---------------------------------------------------------------------------
  typedef enum {RUNNING, HELD_LOW, HELD_HIGH} clock_mode_t;

  real  period    = 1000.0;
  logic clock_run = 1'b0;
  logic clk       = 1'b0;
  logic en        = 1'b1;
  logic rst_n     = 1'b1;

  real  inp = VIN_CM, inn = VIN_CM;
  real  outp, outn;
  logic bias_en, precharge, bypass, ready;
  logic model_ready;
  bit   sine_on = 1'b0;

  always #(period / 2.0) if (clock_run) clk = ~clk;

  always begin
    wait (sine_on);
    inp = VIN_CM + VIN_PEAK / 2.0 * $sin(2.0 * PI * FREQ * $realtime * 1.0e-9);
    inn = VIN_CM - VIN_PEAK / 2.0 * $sin(2.0 * PI * FREQ * $realtime * 1.0e-9);
    #1;
  end

  seq dut (.clk, .rst_n, .en, .bias_en, .precharge, .bypass, .ready);

  petacap_model channel (
    .vdd(VDD), .vss(VSS), .inp, .inn, .outp, .outn,
    .en, .clk, .rst_n, .ready(model_ready)
  );

  // ---------------------------------------------------------------------------
  // Edge count and output log
  // ---------------------------------------------------------------------------
  logic [3:0] outputs, last_outputs;
  int         edges = 0;
  realtime    edge_time [0:1023];
  int         changes [4];
  int         change_edge [4];
  realtime    change_time [4];
  int         illegal;
  int         ready_mismatch;

  assign outputs = {bias_en, precharge, bypass, ready};

  always @(posedge clk) begin
    edges++;
    if (edges < 1024) edge_time[edges] = $realtime;
  end

  function automatic bit legal_step(logic [3:0] from, logic [3:0] to);
    case (to)
      OFF:     return 1'b1;
      BIAS:    return from === OFF;
      BYPASS:  return from === BIAS;
      RUN:     return from === BYPASS;
      default: return 1'b0;
    endcase
  endfunction

  // Outputs that change in one time step can land one at a time, so the
  // log waits 1 ps before it reads them, and keeps the edge count and time
  // at which the change began.
  always @(outputs or model_ready) begin : output_log
    int      edge_now;
    realtime time_now;
    edge_now = edges;
    time_now = $realtime;
    #0.001;
    for (int i = 0; i < 4; i++)
      if (outputs[i] !== last_outputs[i]) begin
        changes[i]++;
        change_edge[i] = edge_now;
        change_time[i] = time_now;
      end
    if (outputs !== last_outputs && !legal_step(last_outputs, outputs)) illegal++;
    if (model_ready !== ready) ready_mismatch++;
    last_outputs = outputs;
  end

  function automatic string output_name(int i);
    case (i)
      3:       return "bias_en";
      2:       return "precharge";
      1:       return "bypass";
      default: return "ready";
    endcase
  endfunction

  function automatic string mode_name(clock_mode_t mode);
    case (mode)
      HELD_LOW:  return "clock held low";
      HELD_HIGH: return "clock held high";
      default:   return "clock running";
    endcase
  endfunction

  function automatic logic [3:0] state_after(int count);
    if (count < BIAS_EDGE)   return OFF;
    if (count < BYPASS_EDGE) return BIAS;
    if (count < RUN_EDGE)    return BYPASS;
    return RUN;
  endfunction

  function automatic int total_changes();
    return changes[0] + changes[1] + changes[2] + changes[3];
  endfunction

  task automatic mark();
    edges = 0;
    for (int i = 0; i < 4; i++) begin
      changes[i]     = 0;
      change_edge[i] = -1;
      change_time[i] = -1.0;
    end
    illegal        = 0;
    ready_mismatch = 0;
  endtask

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  int checks   = 0;
  int failures = 0;

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endfunction

  function automatic void expect_outputs(logic [3:0] want, string what);
    check(outputs === want && model_ready === want[0],
          $sformatf("%s: bias_en precharge bypass ready = %b, model ready = %b, expected %b",
                    what, outputs, model_ready, want));
  endfunction

  // each output changed once, at the rising edge of its count, and RUN holds
  function automatic void expect_wake(string what);
    int want [4];
    want[3] = BIAS_EDGE;
    want[2] = BYPASS_EDGE;
    want[1] = RUN_EDGE;
    want[0] = RUN_EDGE;
    for (int i = 3; i >= 0; i--)
      check(changes[i] == 1 && change_edge[i] == want[i] && change_time[i] == edge_time[want[i]],
            $sformatf("%s: %s changed %0d time(s), last at edge %0d (%.1f ns), expected once at edge %0d (%.1f ns)",
                      what, output_name(i), changes[i], change_edge[i], change_time[i],
                      want[i], edge_time[want[i]]));
    expect_outputs(RUN, {what, ", in RUN"});
    check(illegal == 0, $sformatf("%s: %0d output codes out of the state order", what, illegal));
    check(ready_mismatch == 0,
          $sformatf("%s: model ready differed from the sequencer's %0d time(s)", what, ready_mismatch));
  endfunction

  function automatic void expect_quiet(string what);
    check(total_changes() == 0 && outputs === OFF && model_ready === 1'b0,
          $sformatf("%s: %0d output changes, outputs %b, model ready %b, expected OFF throughout",
                    what, total_changes(), outputs, model_ready));
  endfunction

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------
  // en rises at the given fraction of a period after a rising edge, and the
  // bench waits until four edges after the release is due.
  task automatic wake(string what, real phase);
    @(posedge clk);
    #(phase * period);
    mark();
    en = 1'b1;
    repeat (RUN_EDGE + 4) @(posedge clk);
    expect_wake(what);
  endtask

  // called just after a rising edge with the clock running
  task automatic power_down(string what);
    int edges_before;
    #(0.2 * period);
    edges_before = edges;
    en = 1'b0;
    #1;
    expect_outputs(OFF, {what, ", en low"});
    check(edges == edges_before, $sformatf("%s: a clock edge fell inside the power-down check", what));
  endtask

  // en rises, count edges pass, the clock runs or is held, and en or rst_n
  // falls. The outputs must be OFF at once, stay OFF, and the next wake
  // (through rst_n release or a new en) must be exact.
  task automatic clear_at(bit by_reset, int count, clock_mode_t mode, real phase);
    string what;
    int    edges_before;
    what = $sformatf("%s low after %0d edges, %s", by_reset ? "rst_n" : "en", count, mode_name(mode));

    @(posedge clk);
    #(0.3 * period);
    mark();
    en = 1'b1;
    repeat (count) @(posedge clk);

    case (mode)
      HELD_LOW: begin
        @(negedge clk);
        clock_run = 1'b0;
        #3000;
      end
      HELD_HIGH: begin
        clock_run = 1'b0;
        #3000;
      end
      default: #(phase * period);
    endcase
    expect_outputs(state_after(count), {what, ", before the clear"});

    edges_before = edges;
    if (by_reset) rst_n = 1'b0;
    else          en    = 1'b0;
    #1;
    expect_outputs(OFF, {what, ", at once"});
    check(edges == edges_before, $sformatf("%s: a clock edge fell inside the clear check", what));

    mark();
    #50000;
    expect_quiet({what, ", 50 us later"});

    if (by_reset) begin
      if (mode == RUNNING) begin
        @(posedge clk);
        #(0.6 * period);
        mark();
        rst_n = 1'b1;
      end else begin
        mark();
        rst_n = 1'b1;
        #5000;
        expect_quiet({what, ", released with the clock still held"});
        clock_run = 1'b1;
      end
      repeat (RUN_EDGE + 4) @(posedge clk);
      expect_wake({what, ", wake on release"});
    end else begin
      if (mode != RUNNING) begin
        clock_run = 1'b1;
        repeat (10) @(posedge clk);
        expect_quiet({what, ", clock restarted with en low"});
      end
      wake({what, ", next wake"}, 0.45);
    end
    power_down(what);
  endtask

  // en pulse from start to start + width, in periods after a rising edge
  task automatic short_pulse(string what, real start, real width);
    @(posedge clk);
    #(start * period);
    mark();
    en = 1'b1;
    #(width * period);
    en = 1'b0;
    repeat (RUN_EDGE + 4) @(posedge clk);
    expect_quiet(what);
    wake({what, ", next wake"}, 0.7);
    power_down(what);
  endtask

  // the clock stops in BYPASS for 200 us, then restarts or en falls
  task automatic stop_in_bypass(clock_mode_t mode, bit then_power_down);
    string what;
    int    changes_before, edges_before;
    what = $sformatf("clock stopped in BYPASS, %s", mode_name(mode));

    @(posedge clk);
    #(0.3 * period);
    mark();
    en = 1'b1;
    repeat (BYPASS_EDGE + 20) @(posedge clk);
    if (mode == HELD_LOW) @(negedge clk);
    clock_run = 1'b0;

    // The edge counter is its own process and may not have counted the edge
    // just taken, so it is read 1 ns after the stop.
    #1;
    changes_before = total_changes();
    edges_before   = edges;

    #200000;
    check(outputs === BYPASS && model_ready === 1'b0 && total_changes() == changes_before,
          $sformatf("%s: outputs %b after 200 us with %0d changes, expected BYPASS held",
                    what, outputs, total_changes() - changes_before));

    if (then_power_down) begin
      en = 1'b0;
      #1;
      expect_outputs(OFF, {what, ", en low"});
      check(edges == edges_before, $sformatf("%s: a clock edge fell inside the power-down check", what));
      mark();
      #20000;
      expect_quiet({what, ", 20 us after en fell"});
      clock_run = 1'b1;
      repeat (10) @(posedge clk);
      expect_quiet({what, ", clock restarted with en low"});
      wake({what, ", next wake"}, 0.6);
    end else begin
      clock_run = 1'b1;
      repeat (RUN_EDGE + 4 - edges) @(posedge clk);
      expect_wake({what, ", restarted"});
    end
    power_down(what);
  endtask

  // ---------------------------------------------------------------------------
  // Sine fit
  // ---------------------------------------------------------------------------
  // y = a sin(wt) + b cos(wt) + c + d t by least squares, with t centred
  // and scaled to the window to keep the normal equations well conditioned.
  task automatic fit_sine(input real t [], input real y [], input int count, input real freq,
                          output real amplitude, output real phase_deg, output real residual_rms);
    real matrix [4][5];
    real basis [4];
    real solution [4];
    real centre, span, pivot, factor, error, sum;
    int  best;

    centre = (t[0] + t[count - 1]) / 2.0;
    span   = t[count - 1] - t[0];
    for (int r = 0; r < 4; r++)
      for (int c = 0; c < 5; c++) matrix[r][c] = 0.0;
    for (int k = 0; k < count; k++) begin
      basis[0] = $sin(2.0 * PI * freq * t[k]);
      basis[1] = $cos(2.0 * PI * freq * t[k]);
      basis[2] = 1.0;
      basis[3] = (t[k] - centre) / span;
      for (int r = 0; r < 4; r++) begin
        for (int c = 0; c < 4; c++) matrix[r][c] += basis[r] * basis[c];
        matrix[r][4] += basis[r] * y[k];
      end
    end

    for (int col = 0; col < 4; col++) begin
      best = col;
      for (int r = col + 1; r < 4; r++)
        if (magnitude(matrix[r][col]) > magnitude(matrix[best][col])) best = r;
      for (int c = 0; c < 5; c++) begin
        pivot = matrix[col][c];
        matrix[col][c] = matrix[best][c];
        matrix[best][c] = pivot;
      end
      for (int r = 0; r < 4; r++)
        if (r != col) begin
          factor = matrix[r][col] / matrix[col][col];
          for (int c = col; c < 5; c++) matrix[r][c] -= factor * matrix[col][c];
        end
    end
    for (int r = 0; r < 4; r++) solution[r] = matrix[r][4] / matrix[r][r];

    amplitude = $sqrt(solution[0] * solution[0] + solution[1] * solution[1]);
    phase_deg = $atan2(solution[1], solution[0]) * 180.0 / PI;
    sum = 0.0;
    for (int k = 0; k < count; k++) begin
      error = y[k] - (solution[0] * $sin(2.0 * PI * freq * t[k]) + solution[1] * $cos(2.0 * PI * freq * t[k])
                      + solution[2] + solution[3] * (t[k] - centre) / span);
      sum += error * error;
    end
    residual_rms = $sqrt(sum / count);
  endtask

  function automatic real wrap_deg(real angle);
    while (angle > 180.0)   angle -= 360.0;
    while (angle <= -180.0) angle += 360.0;
    return angle;
  endfunction

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // known answers on the window the model check uses
  task automatic fit_known_answers();
    real t [], y [];
    real amplitude, phase, residual;
    real want_amplitude [2] = '{0.3, 0.05};
    real want_phase [2]     = '{30.0, -120.0};
    real offset [2]         = '{0.02, -0.4};
    real slope [2]          = '{40.0, -15.0};
    t = new[FIT_SAMPLES];
    y = new[FIT_SAMPLES];
    for (int j = 0; j < 2; j++) begin
      for (int k = 0; k < FIT_SAMPLES; k++) begin
        t[k] = 1.3e-4 + k * SAMPLE_NS * 1.0e-9;
        y[k] = want_amplitude[j] * $sin(2.0 * PI * FREQ * t[k] + want_phase[j] * PI / 180.0)
               + offset[j] + slope[j] * (t[k] - 1.3e-4);
      end
      fit_sine(t, y, FIT_SAMPLES, FREQ, amplitude, phase, residual);
      check(magnitude(amplitude / want_amplitude[j] - 1.0) < 1.0e-6 &&
            magnitude(wrap_deg(phase - want_phase[j])) < 1.0e-4 && residual < 1.0e-9,
            $sformatf("sine fit known answer %0d: amplitude %g phase %g deg residual %g, expected %g and %g deg",
                      j, amplitude, phase, residual, want_amplitude[j], want_phase[j]));
    end
  endtask

  // ---------------------------------------------------------------------------
  // Model output
  // ---------------------------------------------------------------------------
  task automatic model_output();
    real  t [], vin [], vout [];
    real  off_worst, cm_worst, diff_worst, cm;
    real  in_amplitude, in_phase, in_residual, out_amplitude, out_phase, out_residual;
    real  gain, phase_error;
    int   held_samples;

    sine_on = 1'b1;
    #20000;
    off_worst = 0.0;
    repeat (200) begin
      if (magnitude(outp - VSS) > off_worst) off_worst = magnitude(outp - VSS);
      if (magnitude(outn - VSS) > off_worst) off_worst = magnitude(outn - VSS);
      #(SAMPLE_NS);
    end
    check(off_worst < OFF_TOL, $sformatf("model in OFF: output %.4f V from vss, limit %.3f V", off_worst, OFF_TOL));

    // Held from bias_en to ready. The common mode is judged in BYPASS only,
    // because the bias may take up to 30 us of BIAS to start.
    @(posedge clk);
    #(0.35 * period);
    mark();
    en = 1'b1;
    cm_worst     = 0.0;
    diff_worst   = 0.0;
    held_samples = 0;
    while (!ready) begin
      if (bias_en) begin
        held_samples++;
        if (magnitude(outp - outn) > diff_worst) diff_worst = magnitude(outp - outn);
      end
      if (bias_en && !precharge) begin
        cm = (outp + outn) / 2.0 - (VSS + VOCM);
        if (magnitude(cm) > cm_worst) cm_worst = magnitude(cm);
      end
      #(SAMPLE_NS);
    end
    check(held_samples > 700,
          $sformatf("model before release: %0d samples in BIAS and BYPASS, expected 800", held_samples));
    check(diff_worst < HELD_TOL,
          $sformatf("model in BIAS and BYPASS: outp - outn up to %.4f V, limit %.3f V", diff_worst, HELD_TOL));
    check(cm_worst < CM_TOL,
          $sformatf("model in BYPASS: common mode %.4f V from VOCM, limit %.3f V", cm_worst, CM_TOL));

    // gain and phase after the settling allowance
    #(SETTLE_NS);
    t    = new[FIT_SAMPLES];
    vin  = new[FIT_SAMPLES];
    vout = new[FIT_SAMPLES];
    cm_worst = 0.0;
    for (int k = 0; k < FIT_SAMPLES; k++) begin
      t[k]    = $realtime * 1.0e-9;
      vin[k]  = inp - inn;
      vout[k] = outp - outn;
      cm      = (outp + outn) / 2.0 - (VSS + VOCM);
      if (magnitude(cm) > cm_worst) cm_worst = magnitude(cm);
      #(SAMPLE_NS);
    end
    check(ready === 1'b1 && model_ready === 1'b1, "model: ready fell during the fit window");
    fit_sine(t, vin, FIT_SAMPLES, FREQ, in_amplitude, in_phase, in_residual);
    fit_sine(t, vout, FIT_SAMPLES, FREQ, out_amplitude, out_phase, out_residual);
    gain        = out_amplitude / in_amplitude;
    phase_error = wrap_deg(out_phase - in_phase - 180.0);
    $display("model: gain %.4f, phase %.3f deg from inverted, residual %.2g V, common mode %.4f V from VOCM",
             gain, phase_error, out_residual, cm_worst);

    check($cos((out_phase - in_phase) * PI / 180.0) < 0.0,
          $sformatf("model: output not inverted, phase %.2f deg against the input", wrap_deg(out_phase - in_phase)));
    check(magnitude(gain / GAIN - 1.0) < GAIN_TOL,
          $sformatf("model: gain %.4f, expected %.1f within %.0f %%", gain, GAIN, GAIN_TOL * 100.0));
    check(magnitude(phase_error) < PHASE_TOL,
          $sformatf("model: phase %.3f deg from inverted, limit %.1f deg", phase_error, PHASE_TOL));
    check(out_residual < RESIDUAL * out_amplitude,
          $sformatf("model: fit residual %.3g V on %.3g V amplitude", out_residual, out_amplitude));
    check(cm_worst < CM_TOL, $sformatf("model in RUN: common mode %.4f V from VOCM, limit %.3f V", cm_worst, CM_TOL));

    @(posedge clk);
    #(0.2 * period);
    en = 1'b0;
    #(OFF_NS);
    check(magnitude(outp - VSS) < OFF_TOL && magnitude(outn - VSS) < OFF_TOL,
          $sformatf("model: outputs %.4f and %.4f V %.0f us after en fell, expected vss", outp, outn, OFF_NS / 1000.0));
    sine_on = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Sections
  // ---------------------------------------------------------------------------
  int section_checks, section_failures;

  task automatic section(string name);
    if (name != "")
      $display("%-40s %4d checks %3d failures", name, checks - section_checks, failures - section_failures);
    section_checks   = checks;
    section_failures = failures;
  endtask

  localparam int CLEAR_POINTS = 11;
  int  clear_edges [CLEAR_POINTS] = '{0, 1, 2, 3, 18, 34, 35, 60, 82, 83, 90};
  real wake_phases [8]            = '{0.0005, 0.001, 0.25, 0.4995, 0.5005, 0.75, 0.999, 0.9995};

  initial begin
    section("");

    // power-on clear, then reset released with en low
    #10 en = 1'b0;
    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #90 clock_run = 1'b1;
    repeat (5) @(posedge clk);
    expect_outputs(OFF, "power-on clear");
    fit_known_answers();
    section("power-on and sine fit");

    // wake counts with the clock's phase against en
    foreach (wake_phases[i]) begin
      wake($sformatf("wake at %.4f of a period after a rising edge", wake_phases[i]), wake_phases[i]);
      power_down("wake");
    end
    period = 250.0;
    repeat (2) @(posedge clk);
    wake("wake at 4 MHz", 0.3);
    power_down("wake at 4 MHz");
    period = 4000.0;
    repeat (2) @(posedge clk);
    wake("wake at 250 kHz", 0.8);
    power_down("wake at 250 kHz");
    period = 1000.0;
    repeat (2) @(posedge clk);
    section("wake counts");

    // en low in every state
    for (int m = 0; m < 3; m++)
      foreach (clear_edges[i])
        clear_at(1'b0, clear_edges[i], clock_mode_t'(m), 0.05 + 0.05 * i);
    section("en low in every state");

    // short en pulses
    short_pulse("1 ns glitch between edges", 0.4, 0.001);
    short_pulse("half-period glitch between edges", 0.2, 0.5);
    short_pulse("0.8-period pulse over one edge", 0.6, 0.8);
    short_pulse("0.999-period pulse over one edge", 0.5005, 0.999);
    short_pulse("1.2-period pulse over two edges", 0.9, 1.2);
    short_pulse("1.999-period pulse over two edges", 0.9995, 1.999);
    section("short en pulses");

    // rst_n low in every state
    for (int m = 0; m < 3; m++)
      foreach (clear_edges[i])
        clear_at(1'b1, clear_edges[i], clock_mode_t'(m), 0.6 - 0.05 * i);
    section("rst_n low in every state");

    // clock stopped in BYPASS
    stop_in_bypass(HELD_LOW, 1'b0);
    stop_in_bypass(HELD_HIGH, 1'b0);
    stop_in_bypass(HELD_LOW, 1'b1);
    stop_in_bypass(HELD_HIGH, 1'b1);
    section("clock stopped in BYPASS");

    model_output();
    section("model output at 25 kHz");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(WATCHDOG_NS);
    failures++;
    $display("FAIL watchdog: the bench was still running at %0t", $realtime);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
