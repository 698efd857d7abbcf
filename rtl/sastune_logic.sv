`timescale 1ps/1ps
// Logic of the sastune slice: the TX half on the TX clocks, the RX half on the RX clocks, the
// register block on the TX word clock, and the crossings between the two word clocks.
// Quasi-static controls and flags cross through two-flop synchronisers. Pulses, the driver
// codes and the RX's counters and codes cross with toggle handshakes, and a training request
// is held until the RX confirms it. The TX side resets the RX half when the RX's handshake
// stops, which is what a delay setting that stops the RX clock looks like from the TX.
module sastune_logic
  import sastune_pkg::*;
(
  input  logic                          tx_ck500,
  input  logic                          tx_ck2,
  input  logic                          tx_rst,
  input  logic                          reg_we,
  input  logic [2:0]                    reg_addr,
  input  logic [31:0]                   reg_wdata,
  output logic [31:0]                   reg_rdata,
  input  logic [LANES*WORD_BITS-1:0]    tx_payload,
  output logic [LANES*BYTE_BITS-1:0]    tx_d,
  output logic [CODE_BITS-1:0]          pu_code,
  output logic [CODE_BITS-1:0]          pd_code,
  output logic                          code_ld,
  output logic [CODE_BITS-1:0]          rep_pu,
  output logic [CODE_BITS-1:0]          rep_pd,
  output logic                          rep_dir,
  input  logic                          cmp_hi,
  input  logic                          cmp_lo,
  input  logic                          rx_ck500,
  input  logic                          rx_ck2,
  input  logic                          rx_rst,
  input  logic [LANES*BYTE_BITS-1:0]    rx_q,
  input  logic                          mon_q,
  output logic [LANES*WORD_BITS-1:0]    rx_payload,
  output logic                          term_en,
  output logic [CODE_BITS-1:0]          term_pu,
  output logic [CODE_BITS-1:0]          term_pd,
  output logic                          term_ld,
  output logic [DELAY_LINES-1:0]        dly,
  output logic [DELAY_LINES-1:0]        mon_dly,
  output logic                          cal_done,
  output logic                          cal_fail,
  output logic                          train_done,
  output logic                          train_fail,
  output logic                          slot_lock,
  output logic                          lock_lost
);
  // Resets, released on each domain's own clock. The watchdog's reset of the RX clears the
  // delay lines at once, which restarts a stopped RX clock, so the release can follow it.
  logic tx_rst500, tx_rst2, rx_rst500;
  logic rx_reset_request;
  logic rx_reset_in;

  assign rx_reset_in = rx_rst | rx_reset_request;

  reset_sync tx_word_reset (.clk(tx_ck500), .rst_in(tx_rst), .rst_out(tx_rst500));
  reset_sync tx_byte_reset (.clk(tx_ck2), .rst_in(tx_rst), .rst_out(tx_rst2));
  reset_sync rx_word_reset (.clk(rx_ck500), .rst_in(rx_reset_in), .rst_out(rx_rst500));

  // registers
  logic cal_en, track_en, update_en, train_start, prbs_en, short_mode, err_clear;
  logic override_en;
  logic [DELAY_BITS-1:0] override_dly, override_mon;
  logic [CODE_BITS-1:0] drv_pu, drv_pd;
  logic [31:0] cal_cycles;
  logic [7:0] status;
  logic reset_flag_clear;

  // RX values as seen on the TX word clock
  logic [3:0] rx_flags;
  logic rx_training_tx;
  logic rx_confirm_tx;
  logic rx_answer;
  logic [31:0] err_count_tx;
  logic [DELAY_BITS-1:0] dly_code_tx, mon_code_tx, eye_first_tx, eye_last_tx;

  // watchdog
  logic rx_timed_out, timeout_fail, rx_reset_flag, train_pending, train_busy;
  logic [DELAY_BITS-1:0] walk_limit;

  rx_watchdog watchdog (
    .clk(tx_ck500),
    .rst(tx_rst500),
    .answer(rx_answer),
    .rx_training(rx_training_tx),
    .dly_code(dly_code_tx),
    .train_start(train_start),
    .train_confirm(rx_confirm_tx),
    .flag_clear(reset_flag_clear),
    .rx_reset(rx_reset_request),
    .timed_out(rx_timed_out),
    .reset_flag(rx_reset_flag),
    .train_fail(timeout_fail),
    .train_pending(train_pending),
    .train_busy(train_busy),
    .walk_limit(walk_limit)
  );

  assign status = {train_busy, rx_reset_flag, rx_flags[3:2], rx_flags[1] | timeout_fail,
                   rx_flags[0], cal_fail, cal_done};

  reg_block registers (
    .clk(tx_ck500),
    .rst(tx_rst500),
    .reg_we(reg_we),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .cal_en(cal_en),
    .track_en(track_en),
    .update_en(update_en),
    .train_start(train_start),
    .prbs_en(prbs_en),
    .short_mode(short_mode),
    .err_clear(err_clear),
    .reset_flag_clear(reset_flag_clear),
    .override_clear(rx_timed_out),
    .override_en(override_en),
    .override_dly(override_dly),
    .override_mon(override_mon),
    .status(status),
    .drv_pu(drv_pu),
    .drv_pd(drv_pd),
    .rep_pu(rep_pu),
    .rep_pd(rep_pd),
    .dly_code(dly_code_tx),
    .mon_code(mon_code_tx),
    .walk_limit(walk_limit),
    .err_count(err_count_tx),
    .cal_cycles(cal_cycles),
    .eye_first(eye_first_tx),
    .eye_last(eye_last_tx)
  );

  // TX half
  logic code_toggle;

  logic_tx tx (
    .ck500(tx_ck500),
    .ck2(tx_ck2),
    .rst500(tx_rst500),
    .rst2(tx_rst2),
    .cal_en(cal_en),
    .track_en(track_en),
    .update_en(update_en),
    .prbs_en(prbs_en),
    .payload(tx_payload),
    .cmp_hi(cmp_hi),
    .cmp_lo(cmp_lo),
    .tx_d(tx_d),
    .pu_code(pu_code),
    .pd_code(pd_code),
    .code_ld(code_ld),
    .rep_dir(rep_dir),
    .rep_pu(rep_pu),
    .rep_pd(rep_pd),
    .drv_pu(drv_pu),
    .drv_pd(drv_pd),
    .code_toggle(code_toggle),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .cal_cycles(cal_cycles)
  );

  // TX to RX
  logic rx_cal_done, rx_track_en, rx_update_en, rx_prbs_en, rx_short_mode;
  logic rx_train_request, rx_train_new, rx_err_clear;
  logic [DELAY_BITS-1:0] rx_walk_limit;
  logic rx_code_toggle;
  logic rx_override_en;
  logic [DELAY_BITS-1:0] rx_override_dly, rx_override_mon;

  sync2 #(.WIDTH(5), .RESET_VALUE(5'b01110)) controls_to_rx (
    .clk(rx_ck500),
    .rst(rx_rst500),
    .d({cal_done, track_en, update_en, prbs_en, short_mode}),
    .q({rx_cal_done, rx_track_en, rx_update_en, rx_prbs_en, rx_short_mode})
  );

  // the pending request travels in the same copy as the walk limit
  cdc_bus #(.WIDTH(1 + DELAY_BITS), .RESET_VALUE({1'b0, 7'd127})) training_to_rx (
    .src_clk(tx_ck500),
    .src_rst(tx_rst500),
    .src_data({train_pending, walk_limit}),
    .dst_clk(rx_ck500),
    .dst_rst(rx_rst500),
    .dst_data({rx_train_request, rx_walk_limit}),
    .dst_new(rx_train_new)
  );

  cdc_pulse err_clear_to_rx (
    .src_clk(tx_ck500),
    .src_rst(tx_rst500),
    .src_pulse(err_clear),
    .dst_clk(rx_ck500),
    .dst_rst(rx_rst500),
    .dst_pulse(rx_err_clear)
  );

  // The driver codes stay still for a whole update interval after each toggle, so the RX
  // takes them straight from the TX registers once the toggle has crossed.
  sync2 code_toggle_to_rx (.clk(rx_ck500), .rst(rx_rst500), .d(code_toggle), .q(rx_code_toggle));

  cdc_bus #(.WIDTH(1 + 2 * DELAY_BITS)) override_to_rx (
    .src_clk(tx_ck500),
    .src_rst(tx_rst500),
    .src_data({override_en, override_dly, override_mon}),
    .dst_clk(rx_ck500),
    .dst_rst(rx_rst500),
    .dst_data({rx_override_en, rx_override_dly, rx_override_mon}),
    .dst_new()
  );

  // RX half
  logic rx_train_done, rx_train_fail, rx_slot_lock, rx_lock_lost, rx_training, rx_train_confirm;
  logic [31:0] err_count;
  logic [DELAY_BITS-1:0] dly_code, mon_code, eye_first, eye_last;

  assign train_done = rx_train_done;
  assign train_fail = rx_train_fail | timeout_fail;
  assign slot_lock = rx_slot_lock;
  assign lock_lost = rx_lock_lost;

  logic_rx rx (
    .rx_ck500(rx_ck500),
    .rx_ck2(rx_ck2),
    .rx_rst(rx_rst500),
    .rx_q(rx_q),
    .mon_q(mon_q),
    .cal_done(rx_cal_done),
    .track_en(rx_track_en),
    .update_en(rx_update_en),
    .prbs_en(rx_prbs_en),
    .short_mode(rx_short_mode),
    .train_request(rx_train_request),
    .train_new(rx_train_new),
    .walk_limit(rx_walk_limit),
    .err_clear(rx_err_clear),
    .code_pu(drv_pu),
    .code_pd(drv_pd),
    .code_toggle(rx_code_toggle),
    .override_en(rx_override_en),
    .override_dly(rx_override_dly),
    .override_mon(rx_override_mon),
    .rx_payload(rx_payload),
    .term_en(term_en),
    .term_ld(term_ld),
    .term_pu(term_pu),
    .term_pd(term_pd),
    .dly(dly),
    .mon_dly(mon_dly),
    .train_confirm(rx_train_confirm),
    .train_active(rx_training),
    .train_done(rx_train_done),
    .train_fail(rx_train_fail),
    .slot_lock(rx_slot_lock),
    .lock_lost(rx_lock_lost),
    .err_count(err_count),
    .dly_code(dly_code),
    .mon_code(mon_code),
    .eye_first(eye_first),
    .eye_last(eye_last)
  );

  // RX to TX
  sync2 #(.WIDTH(6)) flags_to_tx (
    .clk(tx_ck500),
    .rst(tx_rst500),
    .d({rx_train_confirm, rx_training, rx_lock_lost, rx_slot_lock, rx_train_fail, rx_train_done}),
    .q({rx_confirm_tx, rx_training_tx, rx_flags})
  );

  cdc_bus #(.WIDTH(32 + 4 * DELAY_BITS)) counts_to_tx (
    .src_clk(rx_ck500),
    .src_rst(rx_rst500),
    .src_data({err_count, dly_code, mon_code, eye_first, eye_last}),
    .dst_clk(tx_ck500),
    .dst_rst(tx_rst500),
    .dst_data({err_count_tx, dly_code_tx, mon_code_tx, eye_first_tx, eye_last_tx}),
    .dst_new(rx_answer)
  );
endmodule
