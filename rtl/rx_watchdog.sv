`timescale 1ps/1ps

// Watchdog of the RX half and keeper of its training requests, on the TX word clock.
// The RX word clock is divided from the delayed clock, so a delay setting that stops the
// clock stops the RX logic with it. When no copy of the RX's values has arrived for
// TIMEOUT_WORDS, the RX is reset for RESET_WORDS, the sticky reset flag is set and the walk
// limit drops below the last dly_code received, whether the RX was training or tracking. A
// train_start stays pending until the RX confirms it, so a request that meets an RX reset is
// sent again after it, and the confirm renews the walk limit for the next stop.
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
  input  logic       train_confirm,
  input  logic       flag_clear,
  output logic       rx_reset,
  output logic       timed_out,
  output logic       reset_flag,
  output logic       train_fail,
  output logic       train_pending,
  output logic       train_busy,
  output logic [6:0] walk_limit
);

  logic [5:0] silent;
  logic [2:0] reset_words;
  logic       train_wanted;

  assign rx_reset   = reset_words != 3'd0;
  assign timed_out  = !rx_reset && !answer && silent == 6'(TIMEOUT_WORDS - 1);
  assign train_busy = train_wanted | train_pending | train_confirm | rx_training;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      silent        <= '0;
      reset_words   <= '0;
      reset_flag    <= 1'b0;
      train_fail    <= 1'b0;
      train_wanted  <= 1'b0;
      train_pending <= 1'b0;
      walk_limit    <= 7'd127;
    end else begin
      if (rx_reset || answer) silent <= '0;
      else if (!timed_out)    silent <= silent + 6'd1;

      if (timed_out)     reset_words <= 3'(RESET_WORDS);
      else if (rx_reset) reset_words <= reset_words - 3'd1;

      if (timed_out)       reset_flag <= 1'b1;
      else if (flag_clear) reset_flag <= 1'b0;

      // Four-phase request. A new request is raised only once the RX has dropped its last
      // confirm, so the RX never takes a confirm of the old request for the new one.
      if (train_pending && train_confirm) begin
        train_pending <= 1'b0;
        walk_limit    <= 7'd127;
      end else if (!train_pending && train_wanted && !train_confirm) begin
        train_pending <= 1'b1;
      end

      if (!train_pending && train_wanted && !train_confirm) train_wanted <= train_start;
      else if (train_start)                                 train_wanted <= 1'b1;

      // The last copy was taken at the setting that stopped the clock or one before it. An
      // attempt cut by the reset fails, unless a request is pending, which starts a new one.
      if (timed_out) begin
        if (dly_code == 7'd0)                  walk_limit <= 7'd0;
        else if (dly_code - 7'd1 < walk_limit) walk_limit <= dly_code - 7'd1;
        if (rx_training && !train_pending && !train_wanted) train_fail <= 1'b1;
      end else if (train_start) begin
        train_fail <= 1'b0;
      end
    end

endmodule
