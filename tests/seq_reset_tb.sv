// ---------------------------------------------------------------------------
// seq_reset_tb.sv     Sequencer outputs after reset with unknown inputs
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_reset_tb;

  logic clk   = 1'bx;
  logic en    = 1'bx;
  logic rst_n = 1'bx;
  logic bias_en, precharge, bypass, ready;
  logic model_ready;
  real  outp, outn;

  seq dut (.clk, .rst_n, .en, .bias_en, .precharge, .bypass, .ready);

  petacap_model channel (
    .vdd(1.8), .vss(0.0), .inp(0.9), .inn(0.9), .outp, .outn,
    .en, .clk, .rst_n, .ready(model_ready)
  );

  // ---------------------------------------------------------------------------
  // Unknown count
  // ---------------------------------------------------------------------------
  int checks          = 0;
  int unknown_outputs = 0;

  function automatic void count_unknown(string step, string name, logic value);
    checks++;
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("UNKNOWN %s: %s = %b", step, name, value);
    end
  endfunction

  function automatic void sample(string step);
    count_unknown(step, "bias_en", bias_en);
    count_unknown(step, "precharge", precharge);
    count_unknown(step, "bypass", bypass);
    count_unknown(step, "ready", ready);
    count_unknown(step, "model ready", model_ready);
  endfunction

  task automatic clock(int cycles);
    repeat (cycles) begin
      #500 clk = 1'b1;
      #500 clk = 1'b0;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Reset from power-on, en and clk unknown
  // ---------------------------------------------------------------------------
  initial begin
    #100 rst_n = 1'b0;
    #1 sample("rst_n asserted, en and clk x");
    #5000 sample("rst_n held 5 us, en and clk x");

    // clk moves through x while en stays unknown
    repeat (4) begin
      #250 clk = 1'b1;
      #250 clk = 1'bx;
      #250 clk = 1'b0;
      #250 clk = 1'bx;
    end
    sample("rst_n held, clk through x, en x");
    en = 1'bz;
    clock(4);
    sample("rst_n held, clk running, en z");
    en = 1'bx;
    clock(4);
    sample("rst_n held, clk running, en x");

    // released with known inputs, then a wake to RUN
    en = 1'b0;
    clk = 1'b0;
    #1000 rst_n = 1'b1;
    #1 sample("rst_n released, en low");
    clock(10);
    sample("10 cycles after release, en low");
    en = 1'b1;
    clock(100);
    sample("100 cycles after en rose");

    // ---------------------------------------------------------------------------
    // Reset from RUN, en and clk unknown
    // ---------------------------------------------------------------------------
    en = 1'bx;
    clk = 1'bx;
    #1000 rst_n = 1'b0;
    #1 sample("rst_n asserted from RUN, en and clk x");
    #5000 sample("rst_n held 5 us from RUN, en and clk x");
    en = 1'bz;
    #1000 sample("rst_n held from RUN, en z, clk x");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
