`timescale 1ps/1ps

// RX half of the logic, on the RX word clock and the RX 2 GHz clock.
// It assembles the 16 lanes' words, checks their PRBS7 against the idle slots, trains the
// sampling delay on the checkers' errors below the walk limit and then tracks it with the
// eye monitor, and loads the RX termination codes in the idle slots.
module logic_rx #(
  parameter int FRONT_LATENCY = sastune_pkg::FRONT_LATENCY
) (
  input  logic         rx_ck500,
  input  logic         rx_ck2,
  input  logic         rx_rst,
  input  logic [127:0] rx_q,
  input  logic         mon_q,
  input  logic         cal_done,
  input  logic         track_en,
  input  logic         update_en,
  input  logic         prbs_en,
  input  logic         short_mode,
  input  logic         train_request,
  input  logic         train_new,
  input  logic [6:0]   walk_limit,
  input  logic         err_clear,
  input  logic [5:0]   code_pu,
  input  logic [5:0]   code_pd,
  input  logic         code_toggle,
  input  logic         override_en,
  input  logic [6:0]   override_dly,
  input  logic [6:0]   override_mon,
  output logic [511:0] rx_payload,
  output logic         term_en,
  output logic         term_ld,
  output logic [5:0]   term_pu,
  output logic [5:0]   term_pd,
  output logic [126:0] dly,
  output logic [126:0] mon_dly,
  output logic         train_confirm,
  output logic         train_active,
  output logic         train_done,
  output logic         train_fail,
  output logic         slot_lock,
  output logic         lock_lost,
  output logic [31:0]  err_count,
  output logic [6:0]   dly_code,
  output logic [6:0]   mon_code,
  output logic [6:0]   eye_first,
  output logic [6:0]   eye_last
);

  // Words of PRBS after prbs_en rises before the checkers count, so that payload still in
  // flight from the TX is never checked.
  localparam int PRBS_HOLDOFF = 16;

  // Training request. The TX holds the request high until it sees the confirm, and the walk
  // limit comes in the same copy of the handshake. A request waits for cal_done. The confirm
  // is low after any reset, so a request still pending then starts a training again. The
  // first copy after a reset can be a snapshot the TX took before the RX clock stopped, with
  // the walk limit from before the stop, so only the copies after it are used. The request
  // is still held then, so nothing is lost.
  logic       train_start;
  logic [6:0] train_limit;
  logic       copy_seen;
  logic       copy_fresh;

  assign train_start = train_request & copy_fresh & ~train_confirm & cal_done;

  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) begin
      copy_seen     <= 1'b0;
      copy_fresh    <= 1'b0;
      train_confirm <= 1'b0;
      train_limit   <= 7'd127;
    end else begin
      if (train_new) begin
        copy_seen  <= 1'b1;
        copy_fresh <= copy_seen;
      end

      if (train_start) begin
        train_confirm <= 1'b1;
        train_limit   <= walk_limit;
      end else if (!train_request) begin
        train_confirm <= 1'b0;
      end
    end

  // 8:32 stage
  logic word_edge;
  logic mon_disagree;
  logic mon_next_differs;
  logic mon_previous_differs;

  rx_deserializer deserializer (
    .rx_ck500, .rx_ck2, .rx_rst, .rx_q, .mon_q,
    .word (rx_payload),
    .word_edge,
    .mon_disagree,
    .mon_next_differs,
    .mon_previous_differs
  );

  // checking enabled
  logic [4:0] prbs_words;
  logic       check_en;

  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) begin
      prbs_words <= '0;
      check_en   <= 1'b0;
    end else if (!(prbs_en && cal_done)) begin
      prbs_words <= '0;
      check_en   <= 1'b0;
    end else if (!check_en) begin
      prbs_words <= prbs_words + 5'd1;
      check_en   <= prbs_words == 5'(PRBS_HOLDOFF - 1);
    end

  // history of four words a lane
  logic [1535:0] older;

  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) older <= '0;
    else
      for (int lane = 0; lane < 16; lane++)
        older[96*lane +: 96] <= {rx_payload[32*lane +: 32], older[96*lane + 32 +: 64]};

  // checkers
  logic [31:0]  window;
  logic [511:0] errors;
  logic [511:0] slot_starts;
  logic [15:0]  misplaced;
  logic [15:0]  long_runs;

  for (genvar lane = 0; lane < 16; lane++) begin : lane_check
    rx_prbs_checker lane_checker (
      .history    ({rx_payload[32*lane +: 32], older[96*lane +: 96]}),
      .window,
      .locked     (slot_lock),
      .enable     (check_en),
      .errors     (errors[32*lane +: 32]),
      .slot_start (slot_starts[32*lane +: 32]),
      .misplaced  (misplaced[lane]),
      .long_run   (long_runs[lane])
    );
  end

  // Each lane's flags are registered next to its checker before they are combined, because
  // the run detection and the wires across the 16 lanes do not fit in one word clock.
  logic [511:0] slot_starts_held;
  logic [15:0]  misplaced_held;
  logic [15:0]  long_runs_held;
  logic [31:0]  slot_start_any;

  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) begin
      slot_starts_held <= '0;
      misplaced_held   <= '0;
      long_runs_held   <= '0;
    end else begin
      slot_starts_held <= check_en ? slot_starts : '0;
      misplaced_held   <= check_en ? misplaced : '0;
      long_runs_held   <= check_en ? long_runs : '0;
    end

  always_comb begin
    slot_start_any = '0;
    for (int lane = 0; lane < 16; lane++)
      slot_start_any = slot_start_any | slot_starts_held[32*lane +: 32];
  end

  // slot lock
  logic       training;
  logic       load_slot;
  logic [1:0] load_sub;

  rx_slot_lock #(.FRONT_LATENCY(FRONT_LATENCY)) slot (
    .rx_ck500, .rx_rst,
    .training,
    .lost_clear (err_clear | train_start),
    .slot_start (slot_start_any),
    .misplaced  (|misplaced_held),
    .long_run   (|long_runs_held),
    .locked     (slot_lock),
    .lock_lost,
    .window,
    .load_slot,
    .load_sub
  );

  // error count
  logic       any_error;
  logic [9:0] word_errors;

  rx_error_counter counter (
    .rx_ck500, .rx_rst,
    .errors,
    .clear     (err_clear),
    .count     (err_count),
    .any_error,
    .total     (word_errors)
  );

  // trainer
  logic [6:0] train_target;
  logic [8:0] train_centre;

  rx_eye_trainer trainer (
    .rx_ck500, .rx_rst,
    .start     (train_start & cal_done & ~override_en),
    .abort     (override_en),
    .enable    (check_en),
    .any_error,
    .word_errors,
    .code      (dly_code),
    .limit     (train_limit),
    .active    (training),
    .target    (train_target),
    .done      (train_done),
    .fail      (train_fail),
    .first     (eye_first),
    .last      (eye_last),
    .centre    (train_centre)
  );

  // eye monitor
  logic       trained;
  logic       done_seen;
  logic       tracking;
  logic [6:0] monitor_target;
  logic       dly_up;
  logic       dly_down;

  always_ff @(posedge rx_ck500 or posedge rx_rst)
    if (rx_rst) done_seen <= 1'b0;
    else        done_seen <= train_done;

  assign train_active = training;
  assign trained  = train_done & ~done_seen;
  assign tracking = train_done & track_en & ~override_en & ~training;

  rx_eye_monitor monitor (
    .rx_ck500, .rx_rst,
    .active     (tracking),
    .trained,
    .eye_first,
    .eye_last,
    .train_centre,
    .dly_code,
    .dly_limit  (train_limit),
    .mon_code,
    .mon_disagree,
    .mon_next_differs,
    .mon_previous_differs,
    .mon_target (monitor_target),
    .dly_up,
    .dly_down
  );

  // delay codes
  logic [6:0] dly_target;
  logic [6:0] mon_code_target;

  always_comb begin
    dly_target = dly_code;
    if (override_en)   dly_target = override_dly;
    else if (training) dly_target = train_target;
    else if (dly_up)   dly_target = dly_code + 7'd1;
    else if (dly_down) dly_target = dly_code - 7'd1;

    mon_code_target = dly_code;
    if (override_en)   mon_code_target = override_mon;
    else if (tracking) mon_code_target = monitor_target;
  end

  rx_delay_code data_delay (
    .rx_ck500, .rx_rst,
    .target (dly_target),
    .code   (dly_code),
    .lines  (dly)
  );

  rx_delay_code monitor_delay (
    .rx_ck500, .rx_rst,
    .target (mon_code_target),
    .code   (mon_code),
    .lines  (mon_dly)
  );

  // termination
  rx_termination termination (
    .rx_ck500, .rx_ck2, .rx_rst,
    .word_edge,
    .cal_done,
    .short_mode,
    .code_pu,
    .code_pd,
    .code_toggle,
    .locked    (slot_lock),
    .training,
    .update_en,
    .load_slot,
    .load_sub,
    .term_en,
    .term_pu,
    .term_pd,
    .term_ld
  );

endmodule
