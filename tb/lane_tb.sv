`timescale 1ps/1ps

// sastune_logic closing its loops around the lane model: bring-up and the drift run
module lane_tb;
  import lane_model_pkg::*;

  localparam real RX_OFFSET = 180;
  localparam real RESET_RELEASE = 20_100;
  localparam real DRIFT_LENGTH = 500e6;
  localparam real SUPPLY_STEP_AT = 100e6;
  localparam real RECOVERY_WINDOW = 64e6;
  localparam real TRACE_PERIOD = 2e6;

  // clocks: ck500 rises with every fourth ck2 rising edge on each die
  // The RX clocks come from the model, which stops them at the settings that stop the
  // clock path.
  logic tx_ck2 = 0, tx_ck500 = 0, fwd_ck2 = 0, fwd_ck500 = 0;
  wire rx_ck2, rx_ck500;

  initial begin
    #250;
    forever begin
      for (int i = 0; i < 4; i++) begin
        tx_ck2 = 1;
        if (i == 0) tx_ck500 = 1;
        if (i == 2) tx_ck500 = 0;
        #250 tx_ck2 = 0;
        #250;
      end
    end
  end

  initial begin
    #(250 + RX_OFFSET);
    forever begin
      for (int i = 0; i < 4; i++) begin
        fwd_ck2 = 1;
        if (i == 0) fwd_ck500 = 1;
        if (i == 2) fwd_ck500 = 0;
        #250 fwd_ck2 = 0;
        #250;
      end
    end
  end

  // logic and model
  logic tx_rst = 1, rx_rst = 1;
  logic reg_we = 0;
  logic [2:0] reg_addr = 0;
  logic [31:0] reg_wdata = 0, reg_rdata;
  logic [511:0] tx_payload = '0, rx_payload;
  logic [127:0] tx_d, rx_q;
  logic [5:0] pu_code, pd_code, rep_pu, rep_pd, term_pu, term_pd;
  logic code_ld, rep_dir, cmp_hi, cmp_lo, mon_q, term_en, term_ld;
  logic [126:0] dly, mon_dly;
  logic cal_done, cal_fail, train_done, train_fail, slot_lock, lock_lost;

  real vdd = 0.7, temp = 25, phase_offset_ui = 0;
  real pu_ohm, pd_ohm, phase_ui, eye_left_ui, eye_right_ui, min_margin_mv;
  logic code_change_in_idle;
  logic [63:0] code_changes, code_changes_idle, checked_bits, bit_errors;

  sastune_logic logic_top (
    .tx_ck500, .tx_ck2, .tx_rst, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .tx_payload,
    .tx_d, .pu_code, .pd_code, .code_ld, .rep_pu, .rep_pd, .rep_dir, .cmp_hi, .cmp_lo,
    .rx_ck500, .rx_ck2, .rx_rst, .rx_q, .mon_q, .rx_payload, .term_en, .term_pu, .term_pd,
    .term_ld, .dly, .mon_dly, .cal_done, .cal_fail, .train_done, .train_fail,
    .slot_lock, .lock_lost
  );

  lane_model model (
    .tx_ck2, .tx_ck500, .fwd_ck2, .fwd_ck500, .rx_ck2, .rx_ck500, .tx_d, .pu_code, .pd_code,
    .code_ld, .rep_pu, .rep_pd, .rep_dir, .term_en, .term_pu, .term_pd, .term_ld, .dly,
    .mon_dly, .vdd, .temp, .phase_offset_ui, .rx_q, .mon_q, .cmp_hi, .cmp_lo, .pu_ohm, .pd_ohm,
    .phase_ui, .eye_left_ui, .eye_right_ui, .min_margin_mv, .code_change_in_idle,
    .code_changes, .code_changes_idle, .checked_bits, .bit_errors
  );

  // register access on the TX word clock
  task automatic write_register(logic [2:0] address, logic [31:0] data);
    @(negedge tx_ck500);
    reg_we = 1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge tx_ck500);
    reg_we = 0;
  endtask

  task automatic read_register(logic [2:0] address, output logic [31:0] data);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  // options
  longint words = 20000;
  bit train, drift;
  string trace_path;
  int trace_file = 0;

  // supply and temperature: fixed at the corner, or the drift profile
  initial begin
    #1;
    vdd = corner_vdd;
    temp = corner_temp;
    if (drift) begin
      temp = 0;
      forever begin
        #1000;
        temp = 100.0 * $realtime / DRIFT_LENGTH;
        vdd = $realtime < SUPPLY_STEP_AT ? corner_vdd : 0.95 * corner_vdd;
      end
    end
  end

  // calibration from reset release, then the code changes of the update
  longint cal_words = -1;
  bit codes_at_pad = 0;
  logic [63:0] changes_at_update = 0, idle_changes_at_update = 0;
  initial begin
    longint count;
    count = 0;
    #(RESET_RELEASE);
    forever begin
      @(posedge tx_ck500);
      count++;
      if (cal_done === 1'b1) begin
        cal_words = count;
        break;
      end
    end
    repeat (4) @(posedge tx_ck500);
    codes_at_pad = 1;
    changes_at_update = code_changes;
    idle_changes_at_update = code_changes_idle;
  end

  // training, then the start of counting
  bit trained = 0, counting = 0;
  real trained_at = 0;
  logic [63:0] bits_at_start = 0, errors_at_start = 0;
  logic [31:0] value;
  initial begin
    #(RESET_RELEASE);
    if (train) begin
      wait (cal_done === 1'b1);
      read_register(3'd0, value);
      write_register(3'd0, value | 32'h8);
      training = 1;
      wait (train_done === 1'b1 || train_fail === 1'b1);
      training = 0;

      // Bits are counted from the end of training, also when it failed, so that a lane
      // the trainer gave up on still reports its errors.
      @(posedge rx_ck500);
      #2;
      trained = train_done === 1'b1;
      counting = 1;
      trained_at = $realtime;
      bits_at_start = checked_bits;
      errors_at_start = bit_errors;
      write_register(3'd5, 0);
    end
  end

  // model errors at each setting on the trainer's walk up, for the training plot
  bit training = 0;
  int train_top = -1;
  logic [63:0] train_errors[128];
  logic [63:0] errors_before = 0;
  always @(posedge rx_ck500) begin
    int setting;
    setting = $countones(dly);
    if (training && setting > train_top) begin
      if (train_top >= 0) train_errors[train_top] = bit_errors - errors_before;
      train_top = setting;
      errors_before = bit_errors;
    end
  end

  // drift figures, sampled once a word
  real low_ohm = 1e9, high_ohm = 0, last_outside = -1;
  real phase_margin = 1e9, voltage_margin = 1e9;
  always @(posedge tx_ck500) begin
    real now;
    now = $realtime;
    // The found codes reach the pad SER_LATENCY byte clocks after cal_done, so the window
    // opens a few word clocks later.
    if (codes_at_pad && !(now >= SUPPLY_STEP_AT && now < SUPPLY_STEP_AT + RECOVERY_WINDOW)) begin
      if (pu_ohm < low_ohm) low_ohm = pu_ohm;
      if (pd_ohm < low_ohm) low_ohm = pd_ohm;
      if (pu_ohm > high_ohm) high_ohm = pu_ohm;
      if (pd_ohm > high_ohm) high_ohm = pd_ohm;
    end
    if (now >= SUPPLY_STEP_AT && (pu_ohm < 42.5 || pu_ohm > 57.5 || pd_ohm < 42.5 || pd_ohm > 57.5))
      last_outside = now;
  end

  always @(posedge rx_ck500) begin
    #3;
    if (counting) begin
      if (phase_ui - eye_left_ui < phase_margin) phase_margin = phase_ui - eye_left_ui;
      if (eye_right_ui - phase_ui < phase_margin) phase_margin = eye_right_ui - phase_ui;
      if (min_margin_mv < voltage_margin) voltage_margin = min_margin_mv;
    end
  end

  // trace for the drift plot
  initial begin
    #2;
    if (trace_file != 0)
      forever begin
        $fdisplay(trace_file, "%.3f %.3f %.3f %0d %0d %0d %0d %.5f %.5f %.2f", $realtime * 1e-6,
                  pu_ohm, pd_ohm, pu_code, pd_code, $countones(dly), $countones(mon_dly),
                  phase_ui, vdd, temp);
        #(TRACE_PERIOD);
      end
  end

  // run
  initial begin
    logic [31:0] drv, eye, errors;
    real length;

    void'($value$plusargs("words=%d", words));
    train = $test$plusargs("train") || $test$plusargs("drift");
    drift = $test$plusargs("drift");
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "lane_tb: cannot write %s", trace_path);
      $fdisplay(trace_file, "# time_us pu_ohm pd_ohm pu_code pd_code dly_code mon_code phase_ui vdd_v temp_c");
    end

    #(RESET_RELEASE);
    tx_rst = 0;
    rx_rst = 0;
    length = drift ? DRIFT_LENGTH : RESET_RELEASE + words * 4 * BYTE_PERIOD;
    while ($realtime < length) @(posedge tx_ck500);

    $display("# lane model: sampler noise %.1f mV rms, random jitter %.1f ps rms, seed %0d",
             NOISE_MV, JITTER_PS, NOISE_SEED);
    $display("# run of %.1f us, corner %.3f V %.0f C", $realtime * 1e-6, corner_vdd, corner_temp);
    if (cal_words >= 0) $display("cal_word_clocks = %0d", cal_words);
    else $display("# calibration did not finish");
    read_register(3'd6, value);
    $display("cal_cycles_register = %0d", value);
    read_register(3'd2, drv);
    $display("pu_code = %0d", drv[5:0]);
    $display("pd_code = %0d", drv[13:8]);
    $display("term_pu = %0d", term_pu);
    $display("term_pd = %0d", term_pd);
    $display("term_en = %0d", term_en);
    $display("dly_code = %0d", $countones(dly));
    $display("mon_code = %0d", $countones(mon_dly));
    $display("cal_done = %0d", cal_done);
    $display("cal_fail = %0d", cal_fail);
    $display("train_done = %0d", train_done);
    $display("train_fail = %0d", train_fail);
    $display("slot_lock = %0d", slot_lock);
    $display("lock_lost = %0d", lock_lost);
    read_register(3'd7, eye);
    $display("eye_first = %0d", eye[6:0]);
    $display("eye_last = %0d", eye[14:8]);
    $display("pu_ohm = %.3f", pu_ohm);
    $display("pd_ohm = %.3f", pd_ohm);
    $display("phase_ui = %.4f", phase_ui);
    $display("eye_left_ui = %.4f", eye_left_ui);
    $display("eye_right_ui = %.4f", eye_right_ui);
    $display("noise_mv = %.2f", NOISE_MV);
    $display("jitter_ps = %.2f", JITTER_PS);
    $display("code_changes = %0d", code_changes);
    $display("code_changes_outside_idle = %0d", code_changes - code_changes_idle);
    $display("update_changes = %0d", code_changes - changes_at_update);
    $display("update_changes_outside_idle = %0d",
             (code_changes - changes_at_update) - (code_changes_idle - idle_changes_at_update));
    read_register(3'd5, errors);
    for (int k = 0; k < train_top; k++) $display("train_errors[%0d] = %0d", k, train_errors[k]);
    if (counting) begin
      $display("trained_us = %.3f", trained_at * 1e-6);
      $display("lane_bits = %0d", checked_bits - bits_at_start);
      $display("lane_errors = %0d", bit_errors - errors_at_start);
      $display("checker_errors = %0d", errors);
    end else begin
      $display("# training did not finish, so no bits were counted");
    end

    if (drift) begin
      $display("drift_min_ohm = %.3f", low_ohm);
      $display("drift_max_ohm = %.3f", high_ohm);
      $display("drift_recovery_us = %.3f",
               last_outside < 0 ? 0.0 : (last_outside + 4 * BYTE_PERIOD - SUPPLY_STEP_AT) * 1e-6);
      if (counting) begin
        $display("drift_errors = %0d", bit_errors - errors_at_start);
        $display("drift_bits = %0d", checked_bits - bits_at_start);
        $display("phase_margin_ui = %.4f", phase_margin);
        $display("voltage_margin_mv = %.2f", voltage_margin);
      end
    end
    if (trace_file != 0) $fclose(trace_file);
    $finish;
  end

endmodule
