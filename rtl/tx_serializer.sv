`timescale 1ps/1ps
// 32:8 stage and driver code launch on the TX 2 GHz clock. The word registered at a ck500
// edge is copied one ck2 cycle later, when the ck500 toggle seen at the edge before differs
// from the toggle now, and its bytes leave WORD_LATENCY + j ck2 cycles after that ck500 edge.
// New driver codes travel with their word, and code_ld rises one ck2 cycle after that word's
// first bit reaches the pad, so the code register loads inside the word.
module tx_serializer
  import sastune_pkg::*;
(
  input  logic                        ck2,
  input  logic                        rst,
  input  logic                        tick,
  input  logic [LANES*WORD_BITS-1:0]  word,
  input  logic                        code_load,
  input  logic [CODE_BITS-1:0]        drv_pu,
  input  logic [CODE_BITS-1:0]        drv_pd,
  output logic [LANES*BYTE_BITS-1:0]  tx_d,
  output logic [CODE_BITS-1:0]        pu_code,
  output logic [CODE_BITS-1:0]        pd_code,
  output logic                        code_ld
);
  // code_ld rises SER_LATENCY + 1 cycles after the first byte's launch
  localparam int LOAD_STAGES = WORD_LATENCY + SER_LATENCY;

  logic tick_seen;
  logic capture;
  logic [LANES*WORD_BITS-1:0] shift;
  logic [LOAD_STAGES-1:0] load_pipe;

  // The ck500 registers change at the ck2 edge that coincides with their own edge, and a ck2
  // flop takes the value from before that edge, so capture is high during phase 1 exactly.
  assign capture = tick ^ tick_seen;

  always_ff @(posedge ck2 or posedge rst) begin
    if (rst) begin
      tick_seen <= 1'b0;
      shift <= '0;
      tx_d <= '0;
      pu_code <= CODE_RESET;
      pd_code <= CODE_RESET;
      load_pipe <= '0;
      code_ld <= 1'b0;
    end else begin
      tick_seen <= tick;

      for (int lane = 0; lane < LANES; lane++) begin
        tx_d[BYTE_BITS*lane +: BYTE_BITS] <= shift[WORD_BITS*lane +: BYTE_BITS];
        shift[WORD_BITS*lane +: WORD_BITS] <= shift[WORD_BITS*lane +: WORD_BITS] >> BYTE_BITS;
      end
      if (capture) shift <= word;

      if (capture && code_load) begin
        pu_code <= drv_pu;
        pd_code <= drv_pd;
      end
      load_pipe <= {load_pipe[LOAD_STAGES-2:0], capture && code_load};
      code_ld <= load_pipe[LOAD_STAGES-1];
    end
  end
endmodule
