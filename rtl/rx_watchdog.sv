`timescale 1ps/1ps

// Watchdog of the RX half, on the TX word clock.
// The RX word clock is divided from the delayed clock, so a delay setting that stops the
// clock stops the RX logic with it. When no copy of the RX's values has arrived for
// TIMEOUT_WORDS, the RX is reset for RESET_WORDS, and if it was training, the attempt ends
// in train_fail and the walk limit drops below the last dly_code received.
module rx_watchdog #(
  parameter int TIMEOUT_WORDS = 32,
  parameter int RESET_WORDS = 4
) (
  input  logic       clk,
  input  logic       rst,
  input  logic       answer,
  input  logic       rx_training,
  input  logic [6:0] dly_code,
  input  logic       train_start,
  output logic       rx_reset,
  output logic       timed_out,
  output logic       train_fail,
  output logic [6:0] walk_limit
);

  logic [5:0] silent;
  logic [2:0] reset_words;

  assign rx_reset  = reset_words != 3'd0;
  assign timed_out = !rx_reset && !answer && silent == 6'(TIMEOUT_WORDS - 1);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      silent      <= '0;
      reset_words <= '0;
      train_fail  <= 1'b0;
      walk_limit  <= 7'd127;
    end else begin
      if (rx_reset || answer) silent <= '0;
      else if (!timed_out)    silent <= silent + 6'd1;

      if (timed_out)     reset_words <= 3'(RESET_WORDS);
      else if (rx_reset) reset_words <= reset_words - 3'd1;

      // The last copy was taken at the setting that stopped the clock or one before it.
      if (timed_out && rx_training) begin
        train_fail <= 1'b1;
        if (dly_code == 7'd0)               walk_limit <= 7'd0;
        else if (dly_code - 7'd1 < walk_limit) walk_limit <= dly_code - 7'd1;
      end else if (train_start) begin
        train_fail <= 1'b0;
      end
    end

endmodule
