`timescale 1ps/1ps

// Eye trainer of the sampling delay.
// It walks dly_code up from 0 one code at a time, counts checker errors of all lanes over
// 64 words at each code, and takes the first run of error-free codes with failing codes on
// both sides. It never wraps and never walks above the walk limit. The eye's centre is kept
// in quarter steps, moved a quarter toward the failing code beside the eye that counted
// fewer bit errors, and the trainer walks back to the nearest code, or to the code it
// started from when no such eye exists, and reports train_fail.
module rx_eye_trainer (
  input  logic       rx_ck500,
  input  logic       rx_rst,
  input  logic       start,
  input  logic       abort,
  input  logic       enable,
  input  logic       any_error,
  input  logic [9:0] word_errors,
  input  logic [6:0] code,
  input  logic [6:0] limit,
  output logic       active,
  output logic [6:0] target,
  output logic       done,
  output logic       fail,
  output logic [6:0] first,
  output logic [6:0] last,
  output logic [8:0] centre
);

  // Words from the word in which dly_code changes to the first error flag of bits sampled
  // at the new code, with a front end of 2 rx_ck2 cycles: thermometer flip-flop, front end,
  // 8:32 stage, 44 + 7 bits of checker and two error registers. The 4 words after them are
  // skipped as well, so that a slower front end still counts no bit of the previous code.
  localparam int PIPELINE_WORDS = 7;
  localparam int SKIP_WORDS     = 4;
  localparam int WINDOW_WORDS   = 64;

  typedef enum logic [2:0] {IDLE, MOVE, SETTLE, COUNT, BACK} state_t;

  state_t     state;
  logic [6:0] setting;
  logic [3:0] settle;
  logic [6:0] counted;
  logic       failed;
  logic       seen_fail;
  logic       in_run;
  logic [6:0] run_first;
  logic [6:0] start_code;
  logic       found;
  logic       failed_now;

  // Bit errors of the window, and of the failing window before the run. An edge lies nearer
  // the failing code that counts fewer errors, so a count under a third of the other side's
  // moves the centre a quarter step toward it. The two edges close with different slopes, so
  // a ratio nearer one says little about which edge is nearer.
  logic [15:0] window_errors;
  logic [15:0] errors_now;
  logic [15:0] left_errors;
  logic [17:0] left_weighted;
  logic [17:0] right_weighted;
  logic [8:0]  centre_now;

  assign failed_now = failed | any_error;

  assign errors_now = window_errors > 16'hFFFF - 16'(word_errors) ? 16'hFFFF
                                                                   : window_errors + 16'(word_errors);
  assign left_weighted  = 18'(left_errors) * 18'd3;
  assign right_weighted = 18'(errors_now) * 18'd3;

  always_comb begin
    centre_now = (9'(run_first) + 9'(setting) - 9'd1) <<< 1;
    if (left_weighted < 18'(errors_now))       centre_now = centre_now - 9'd1;
    else if (right_weighted < 18'(left_errors)) centre_now = centre_now + 9'd1;
  end

  assign active = state != IDLE;

  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) begin
      state      <= IDLE;
      target     <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
      first      <= '0;
      last       <= '0;
      centre     <= '0;
      setting    <= '0;
      settle     <= '0;
      window_errors <= '0;
      left_errors   <= '0;
      counted    <= '0;
      failed     <= 1'b0;
      seen_fail  <= 1'b0;
      in_run     <= 1'b0;
      run_first  <= '0;
      start_code <= '0;
      found      <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
    end else if (start) begin
      state      <= MOVE;
      target     <= '0;
      setting    <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
      first      <= '0;
      last       <= '0;
      seen_fail  <= 1'b0;
      in_run     <= 1'b0;
      start_code <= code;
    end else begin
      case (state)
        IDLE: ;

        MOVE:
          if (code == target) begin
            state  <= SETTLE;
            settle <= 4'(PIPELINE_WORDS + SKIP_WORDS - 1);
          end

        SETTLE:
          if (settle == 4'd1) begin
            state         <= COUNT;
            counted       <= '0;
            failed        <= 1'b0;
            window_errors <= '0;
          end else begin
            settle <= settle - 4'd1;
          end

        COUNT:
          if (enable) begin
            counted       <= counted + 7'd1;
            failed        <= failed_now;
            window_errors <= errors_now;
            if (counted == 7'(WINDOW_WORDS - 1)) begin
              if (failed_now && in_run) begin
                // first complete eye
                first  <= run_first;
                last   <= setting - 7'd1;
                centre <= centre_now;
                target <= 7'((centre_now + 9'd2) >> 2);
                found  <= 1'b1;
                state  <= BACK;
              end else if (setting >= limit) begin
                target <= start_code;
                found  <= 1'b0;
                state  <= BACK;
              end else begin
                if (failed_now) begin
                  seen_fail   <= 1'b1;
                  left_errors <= errors_now;
                end
                if (!failed_now && seen_fail && !in_run) begin
                  in_run    <= 1'b1;
                  run_first <= setting;
                end
                setting <= setting + 7'd1;
                target  <= setting + 7'd1;
                state   <= MOVE;
              end
            end
          end

        BACK:
          if (code == target) begin
            done  <= found;
            fail  <= ~found;
            state <= IDLE;
          end

        default: state <= IDLE;
      endcase
    end

endmodule
