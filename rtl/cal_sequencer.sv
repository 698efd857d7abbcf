`timescale 1ps/1ps
// Replica calibration. After reset we search the pull-up code against cmp_hi and then the
// pull-down code against cmp_lo, MSB first, holding each trial for TRIAL_CLOCKS word clocks.
// The found codes go to the driver at once (load) and cal_done rises with them, while a search
// that ended at 0 or 63 raises cal_fail and the driver keeps its last good codes. Tracking then
// alternates PU and PD trials at the replica codes and moves a code one LSB after AGREE_COUNT
// agreeing decisions, and a side whose decision has neither changed nor moved its code for
// WATCHDOG_CLOCKS word clocks raises cal_fail.
module cal_sequencer
  import sastune_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst,
  input  logic                 cal_en,
  input  logic                 track_en,
  input  logic                 cmp_hi,
  input  logic                 cmp_lo,
  output logic                 rep_dir,
  output logic [CODE_BITS-1:0] rep_pu,
  output logic [CODE_BITS-1:0] rep_pd,
  output logic [CODE_BITS-1:0] rep_pu_code,
  output logic [CODE_BITS-1:0] rep_pd_code,
  output logic                 searching,
  output logic                 load,
  output logic [CODE_BITS-1:0] load_pu,
  output logic [CODE_BITS-1:0] load_pd,
  output logic                 cal_done,
  output logic                 cal_fail,
  output logic [31:0]          cal_cycles
);
  typedef enum logic [1:0] {SEARCH_PU, SEARCH_PD, TRACK, STOPPED} state_t;

  localparam int TIMER_BITS = $clog2(TRIAL_CLOCKS);
  localparam int WATCH_BITS = $clog2(WATCHDOG_CLOCKS + 1);
  localparam int AGREE_BITS = $clog2(AGREE_COUNT + 1);
  localparam logic [CODE_BITS-1:0] CODE_TOP = '1;

  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0] bit_index;
  logic [CODE_BITS-1:0] trial;
  logic trial_dir;
  logic pu_failed;

  // tracking, one set per side (0 = PU, 1 = PD)
  logic track_side;
  logic [1:0] last_up;
  logic [1:0][AGREE_BITS-1:0] agree;
  logic [1:0][WATCH_BITS-1:0] quiet;

  logic hi_sync;
  logic lo_sync;
  logic decide;
  logic keep;
  logic [CODE_BITS-1:0] result;
  logic result_at_end;
  logic up;
  logic [CODE_BITS-1:0] next_code;

  sync2 #(.WIDTH(2)) comparator_sync (.clk(clk), .rst(rst), .d({cmp_hi, cmp_lo}), .q({hi_sync, lo_sync}));

  assign decide = cal_en && timer == TIMER_BITS'(TRIAL_CLOCKS - 1);

  // keep the trial bit while the legs are still too weak: pad below 3/4 VDD, or above 1/4 VDD
  assign keep = (state == SEARCH_PU) ? !hi_sync : lo_sync;
  assign result = keep ? trial : trial & ~(CODE_BITS'(1) << bit_index);
  assign result_at_end = result == '0 || result == CODE_TOP;
  assign up = track_side ? lo_sync : !hi_sync;

  always_comb begin
    next_code = track_side ? rep_pd_code : rep_pu_code;
    if (up && next_code != CODE_MAX) next_code = next_code + 1'b1;
    else if (!up && next_code != CODE_MIN) next_code = next_code - 1'b1;
  end

  assign searching = state == SEARCH_PU || state == SEARCH_PD;
  assign rep_dir = trial_dir;
  assign rep_pu = (state == SEARCH_PU) ? trial : rep_pu_code;
  assign rep_pd = (state == SEARCH_PD) ? trial : rep_pd_code;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state <= SEARCH_PU;
      timer <= '0;
      bit_index <= 3'(CODE_BITS - 1);
      trial <= CODE_RESET;
      trial_dir <= 1'b1;
      rep_pu_code <= '0;
      rep_pd_code <= '0;
      pu_failed <= 1'b0;
      load <= 1'b0;
      load_pu <= CODE_RESET;
      load_pd <= CODE_RESET;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      cal_cycles <= '0;
      track_side <= 1'b0;
      last_up <= '0;
      agree[0] <= '0;
      agree[1] <= '0;
      quiet[0] <= '0;
      quiet[1] <= '0;
    end else begin
      load <= 1'b0;
      if (!cal_done && !cal_fail && cal_cycles != '1) cal_cycles <= cal_cycles + 1'b1;

      // the flags rise with the driver's new codes, one clock after the last decision
      if (load) begin
        cal_done <= state == TRACK;
        cal_fail <= state == STOPPED;
      end

      if (cal_en && state != STOPPED) timer <= decide ? '0 : timer + 1'b1;

      case (state)
        SEARCH_PU, SEARCH_PD: if (decide) begin
          if (state == SEARCH_PU) rep_pu_code <= result;
          else rep_pd_code <= result;

          if (bit_index != 0) begin
            bit_index <= bit_index - 1'b1;
            trial <= result | (CODE_BITS'(1) << (bit_index - 1'b1));
          end else if (state == SEARCH_PU) begin
            pu_failed <= result_at_end;
            state <= SEARCH_PD;
            bit_index <= 3'(CODE_BITS - 1);
            trial <= CODE_RESET;
            trial_dir <= 1'b0;
          end else begin
            load <= 1'b1;
            if (pu_failed || result_at_end) begin
              state <= STOPPED;
            end else begin
              load_pu <= rep_pu_code;
              load_pd <= result;
              state <= TRACK;
              trial_dir <= 1'b1;
              track_side <= 1'b0;
            end
          end
        end

        TRACK: if (cal_en && track_en) begin
          if (quiet[0] == WATCH_BITS'(WATCHDOG_CLOCKS) || quiet[1] == WATCH_BITS'(WATCHDOG_CLOCKS)) begin
            cal_fail <= 1'b1;
            state <= STOPPED;
          end else begin
            quiet[0] <= quiet[0] + 1'b1;
            quiet[1] <= quiet[1] + 1'b1;
          end

          if (decide) begin
            if (up != last_up[track_side]) quiet[track_side] <= '0;

            if (up != last_up[track_side] || agree[track_side] == '0) begin
              agree[track_side] <= AGREE_BITS'(1);
            end else if (agree[track_side] == AGREE_BITS'(AGREE_COUNT - 1)) begin
              agree[track_side] <= '0;
              if (track_side) rep_pd_code <= next_code;
              else rep_pu_code <= next_code;
              if (next_code != (track_side ? rep_pd_code : rep_pu_code)) quiet[track_side] <= '0;
            end else begin
              agree[track_side] <= agree[track_side] + 1'b1;
            end
            last_up[track_side] <= up;
            track_side <= !track_side;
            trial_dir <= track_side;
          end
        end

        default: ;
      endcase
    end
  end
endmodule
