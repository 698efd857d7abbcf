`timescale 1ps/1ps
// PRBS7 (x^7 + x^6 + 1), 32 bits a word, bit 0 first in time
module prbs7_word #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        advance,
  output logic [31:0] word
);
  // history[k] is the bit sent k + 1 bits ago
  logic [6:0] history;
  logic [6:0] next_history;

  function automatic logic [38:0] run(input logic [6:0] start);
    logic [6:0] state;
    logic [31:0] bits;
    state = start;
    for (int i = 0; i < 32; i++) begin
      bits[i] = state[5] ^ state[6];
      state = {state[5:0], bits[i]};
    end
    return {state, bits};
  endfunction

  assign {next_history, word} = run(history);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) history <= SEED;
    else if (advance) history <= next_history;
  end
endmodule
