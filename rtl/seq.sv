// ---------------------------------------------------------------------------
// seq.sv              Petacap wake sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq #(
  parameter int BIAS_CYCLES   = 32,
  parameter int BYPASS_CYCLES = 48
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic bias_en,
  output logic precharge,
  output logic bypass,
  output logic ready
);

  // The state bits are the outputs {bias_en, precharge, ready}, so no decode
  // lies between a flop and a pin. Each clocked step changes one flop, and
  // the clear takes each flop straight to its OFF level.
  typedef enum logic [2:0] {OFF = 3'b010, BIAS = 3'b110, BYPASS = 3'b100, RUN = 3'b101} state_t;

  state_t     state;
  logic [1:0] en_sync;
  logic [5:0] count;

  // en low or rst_n low clears every flop without a clock, so power-down
  // never waits for clk. Release is synchronous through en_sync.
  logic clear_n;
  assign clear_n = rst_n & en;

  // enable synchronizer
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) en_sync <= 2'b00;
    else          en_sync <= {en_sync[0], 1'b1};
  end

  // state and count
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state <= OFF;
      count <= '0;
    end else begin
      case (state)
        OFF: if (en_sync[1]) begin
          state <= BIAS;
          count <= 6'(BIAS_CYCLES - 1);
        end
        BIAS: if (count == 0) begin
          state <= BYPASS;
          count <= 6'(BYPASS_CYCLES - 1);
        end else begin
          count <= count - 1'b1;
        end
        BYPASS: if (count == 0) state <= RUN;
                else            count <= count - 1'b1;
        RUN:     state <= RUN;
        // the four unused codes restart the wake
        default: state <= OFF;
      endcase
    end
  end

  // outputs straight from state flops
  assign {bias_en, precharge, ready} = state;
  assign bypass = ~ready;

endmodule
