// ---------------------------------------------------------------------------
// silent_tb.sv        Testbench that finishes without its counts
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_tb;
  initial $finish;
endmodule
