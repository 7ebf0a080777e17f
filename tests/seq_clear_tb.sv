// ---------------------------------------------------------------------------
// seq_clear_tb.sv     Sequencer power-down with the clock held
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_clear_tb;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic bias_en, precharge, bypass, ready;
  int   failures = 0;
  int   checks = 0;

  seq dut (.*);

  always #500 if (clock_on) clk = ~clk;

  task automatic expect_outputs(string step, logic [3:0] want);
    checks++;
    if ({bias_en, precharge, bypass, ready} !== want) begin
      failures++;
      $display("FAIL %s: bias_en precharge bypass ready = %b, expected %b",
               step, {bias_en, precharge, bypass, ready}, want);
    end
  endtask

  initial begin
    // wake to RUN
    #2000 rst_n = 1'b1;
    #8000 en = 1'b1;
    #100000;
    expect_outputs("run", 4'b1001);

    // clock held low, then en falls
    @(negedge clk) clock_on = 1'b0;
    #3000 en = 1'b0;
    #1;
    expect_outputs("en low, clock held low", 4'b0110);

    // clock held high, wake again and fall again
    clock_on = 1'b1;
    #2000 en = 1'b1;
    #100000;
    expect_outputs("run again", 4'b1001);
    @(posedge clk) clock_on = 1'b0;
    #3000 en = 1'b0;
    #1;
    expect_outputs("en low, clock held high", 4'b0110);

    // still off while the clock stays held
    #50000;
    expect_outputs("held off", 4'b0110);

    $display("seq_clear: %0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
