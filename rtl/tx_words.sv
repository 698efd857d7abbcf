`timescale 1ps/1ps
// Word source of the 16 lanes: zeros until traffic starts and in the idle word, else PRBS7
// or the user's payload
module tx_words
  import sastune_pkg::*;
(
  input  logic                        clk,
  input  logic                        rst,
  input  logic                        traffic,
  input  logic                        idle_word,
  input  logic                        prbs_en,
  input  logic [LANES*WORD_BITS-1:0]  payload,
  output logic [LANES*WORD_BITS-1:0]  word
);
  // seeds 8 bits apart along the sequence, lane 0 first
  localparam logic [7*LANES-1:0] SEEDS = {
    7'h2A, 7'h73, 7'h17, 7'h46, 7'h5E, 7'h5A, 7'h24, 7'h0E,
    7'h7D, 7'h6A, 7'h2C, 7'h72, 7'h28, 7'h0C, 7'h02, 7'h7F
  };

  logic advance;
  logic [LANES*WORD_BITS-1:0] prbs;

  assign advance = traffic && prbs_en && !idle_word;

  for (genvar lane = 0; lane < LANES; lane++) begin : generator
    prbs7_word #(.SEED(SEEDS[7*lane +: 7])) prbs7 (
      .clk(clk),
      .rst(rst),
      .advance(advance),
      .word(prbs[WORD_BITS*lane +: WORD_BITS])
    );
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst) word <= '0;
    else if (!traffic || idle_word) word <= '0;
    else if (prbs_en) word <= prbs;
    else word <= payload;
  end
endmodule
