`timescale 1ps/1ps

// Self-checking cases of sastune_logic closing its loops around the lane model, one case a run
module logic_tb;
  import lane_model_pkg::*;

  localparam real RX_OFFSET = 180;
  localparam real RESET_RELEASE = 20_100;
  localparam int CAL_LIMIT = 256;
  localparam int TRAIN_LIMIT = 20_000;
  localparam int LOCK_LIMIT = 2_200;
  localparam int INTERVAL = 1024;

  // Longest training from its train_start write, in TX word clocks: the walk down to 0 and
  // 128 settings of 75 words each, the walk back, and the handshakes, with margin
  localparam int TRAIN_BOUND = 10_000;

  // sweep windows: words skipped after a setting is reached, counted, and counted again at
  // the edges of an eye
  localparam int SKIP_WORDS = 16;
  localparam int SWEEP_WORDS = 128;
  localparam int EDGE_WORDS = 512;

  // A setting that fails with fewer errors than this in a sweep window is too close to its
  // edge for the trainer's 64 words to read it the same way every time.
  localparam int CLEAR_FAIL = 32;

  // lane whose rx_q the cases tamper with
  localparam int LANE = 5;

  // Whole-run limit in simulated time, so that a hung loop ends as a miss
  localparam real RUN_LIMIT = 400e6;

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

  // logic and model, with the comparator and rx_q passing through the testbench

  logic tx_rst = 1, rx_rst = 1;
  logic reg_we = 0;
  logic [2:0] reg_addr = 0;
  logic [31:0] reg_wdata = 0, reg_rdata;
  logic [511:0] tx_payload = '0, rx_payload;
  logic [127:0] tx_d, rx_q_model, rx_q_in = '0;
  logic [5:0] pu_code, pd_code, rep_pu, rep_pd, term_pu, term_pd;
  logic code_ld, rep_dir, cmp_hi_model, cmp_lo_model, cmp_hi_in, cmp_lo_in, mon_q, term_en, term_ld;
  logic [126:0] dly, mon_dly;
  logic cal_done, cal_fail, train_done, train_fail, slot_lock, lock_lost;

  real vdd = 0.7, temp = 25, phase_offset_ui = 0;
  real pu_ohm, pd_ohm, phase_ui, eye_left_ui, eye_right_ui, min_margin_mv;
  logic code_change_in_idle;
  logic [63:0] code_changes, code_changes_idle, checked_bits, bit_errors;

  bit hi_stuck = 0, lo_stuck = 0;
  assign cmp_hi_in = hi_stuck ? 1'b0 : cmp_hi_model;
  assign cmp_lo_in = lo_stuck ? 1'b0 : cmp_lo_model;

  sastune_logic logic_top (
    .tx_ck500, .tx_ck2, .tx_rst, .reg_we, .reg_addr, .reg_wdata, .reg_rdata, .tx_payload,
    .tx_d, .pu_code, .pd_code, .code_ld, .rep_pu, .rep_pd, .rep_dir,
    .cmp_hi(cmp_hi_in), .cmp_lo(cmp_lo_in),
    .rx_ck500, .rx_ck2, .rx_rst, .rx_q(rx_q_in), .mon_q, .rx_payload, .term_en, .term_pu,
    .term_pd, .term_ld, .dly, .mon_dly, .cal_done, .cal_fail, .train_done, .train_fail,
    .slot_lock, .lock_lost
  );

  lane_model model (
    .tx_ck2, .tx_ck500, .fwd_ck2, .fwd_ck500, .rx_ck2, .rx_ck500, .tx_d, .pu_code, .pd_code,
    .code_ld, .rep_pu, .rep_pd, .rep_dir, .term_en, .term_pu, .term_pd, .term_ld, .dly,
    .mon_dly, .vdd, .temp, .phase_offset_ui, .rx_q(rx_q_model), .mon_q, .cmp_hi(cmp_hi_model),
    .cmp_lo(cmp_lo_model), .pu_ohm, .pd_ohm, .phase_ui, .eye_left_ui, .eye_right_ui,
    .min_margin_mv, .code_change_in_idle, .code_changes, .code_changes_idle, .checked_bits,
    .bit_errors
  );

  // rx_q tampering: a lane held at 0, or one lone 1 after six zeros read as 0

  bit lane_stuck = 0, flip_armed = 0;
  int flips = 0;
  logic [15:0] lane_bits = '0;

  always @(posedge rx_ck2) begin
    logic [7:0] received, passed;
    logic [23:0] bits;
    // The model updates rx_q just after the edge and the logic samples it at the next one.
    #50;
    received = rx_q_model[8 * LANE +: 8];
    passed = received;
    bits = {received, lane_bits};
    for (int j = 0; j < 8; j++)
      if (flip_armed && bits[9 + j +: 8] == 8'b1000_0001) begin
        passed[j] = 1'b0;
        flip_armed = 0;
        flips++;
      end
    lane_bits = bits[23:8];
    rx_q_in = rx_q_model;
    rx_q_in[8 * LANE +: 8] = lane_stuck ? 8'h00 : passed;
  end

  // driver code loads and idle words as the model takes them from tx_d

  localparam int IDLE_KEPT = 16;
  real idle_start[$];
  int zero_bytes = 0;
  longint driver_loads = 0;

  always @(posedge tx_ck2) begin
    if (tx_d == '0) zero_bytes++;
    else zero_bytes = 0;
    // Launch reference of the idle word's first bit. A byte seen on tx_d at this edge was
    // launched at the edge before.
    if (zero_bytes == 4) begin
      idle_start.push_back($realtime - 4 * BYTE_PERIOD + sastune_pkg::SER_LATENCY * BYTE_PERIOD);
      if (idle_start.size() > IDLE_KEPT) void'(idle_start.pop_front());
    end
    if (code_ld === 1'b1) driver_loads++;
  end

  // termination loads after lock: each must fall while the idle word is at the samplers

  bit watch_terms = 0;
  int term_loads = 0, term_misplaced = 0;
  real term_offset = 0;
  logic [5:0] term_load_pu[$], term_load_pd[$];

  always @(posedge rx_ck2) begin
    real now, phase, nearest, distance;
    bit in_idle;
    if (watch_terms && term_ld === 1'b1) begin
      now = $realtime;
      phase = phase_ui * UI;
      in_idle = 0;
      nearest = 1e18;
      foreach (idle_start[i]) begin
        // Bit n of the idle word is sampled at its launch reference plus the phase. A UI is kept
        // clear at either end for the jitter.
        if (now >= idle_start[i] + phase + UI && now <= idle_start[i] + phase + 30 * UI) in_idle = 1;
        distance = now - idle_start[i] - phase - 15.5 * UI;
        if (distance * distance < nearest * nearest) nearest = distance;
      end
      term_loads++;
      term_load_pu.push_back(term_pu);
      term_load_pd.push_back(term_pd);
      if (!in_idle) begin
        term_misplaced++;
        term_offset = nearest;
        $display("# termination load at %.1f ns is %.1f ps from the middle of the nearest idle word",
                 now * 1e-3, nearest);
      end
    end
  end

  // results: the bench reads a "miss:" line for every failed check, and a case that never
  // prints case_finished did not run to its end

  int misses = 0;

  function automatic void miss(string reason);
    $display("miss: %s", reason);
    misses++;
  endfunction

  // Register access on the TX word clock. The cases use CTRL (0x0, bit 3 train_start), STATUS
  // (0x1: 2 train_done, 3 train_fail, 6 rx_reset, write one to clear, 7 train_busy), DRV_CODE
  // (0x2), DLY_CODE (0x4: override codes, [30:24] walk_limit), ERR_COUNT (0x5) and EYE (0x7).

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

  task automatic words(int count);
    repeat (count) @(posedge rx_ck500);
    #5;
  endtask

  function automatic int setting();
    return $countones(dly);
  endfunction

  // mean delay step of the corner's table, in UI
  function automatic real step_ui();
    return (delay[SETTINGS - 1] - delay[0]) / (SETTINGS - 1) / UI;
  endfunction

  // reset release and calibration

  int cal_clocks = -1;

  task automatic calibrate();
    int count = 0;
    #(RESET_RELEASE - $realtime);
    tx_rst = 0;
    rx_rst = 0;
    while (count < CAL_LIMIT) begin
      @(posedge tx_ck500);
      #1;
      count++;
      if (cal_done === 1'b1 || cal_fail === 1'b1) break;
    end
    if (cal_done === 1'b1) cal_clocks = count;
  endtask

  task automatic require_calibration();
    calibrate();
    if (cal_done !== 1'b1) begin
      miss($sformatf("calibration did not finish within %0d word clocks", CAL_LIMIT));
      finish();
    end
  endtask

  // training through train_start

  int trained_setting = -1;

  task automatic train();
    int waited = 0;
    logic [31:0] value;
    read_register(3'd0, value);
    write_register(3'd0, value | 32'h8);
    // a train_fail of the TX's watchdog clears on the word clock after the write
    @(posedge tx_ck500);
    #1;
    while (waited < TRAIN_LIMIT && train_done !== 1'b1 && train_fail !== 1'b1) begin
      @(posedge rx_ck500);
      #1;
      waited++;
    end
    trained_setting = setting();
    if (train_done !== 1'b1) begin
      miss(train_fail === 1'b1 ? "training failed" :
           $sformatf("training did not finish within %0d word clocks", TRAIN_LIMIT));
      finish();
    end
    $display("trained_setting = %0d", trained_setting);
  endtask

  // Writes train_start and follows the training on the TX word clock, through stops of the RX
  // clock, until STATUS shows it idle with train_done or train_fail. OUTCOME is 1 for
  // train_done, 0 for train_fail and -1 when neither came within BOUND word clocks of the
  // write. The busy flag rises two word clocks after the write, so it is read from the third.
  task automatic request_training(int bound, output int outcome, output int clocks,
                                  output int highest, output bit stopped);
    logic [31:0] value;
    read_register(3'd0, value);
    write_register(3'd0, value | 32'h8);
    outcome = -1;
    clocks = 0;
    highest = setting();
    stopped = 0;
    while (clocks < bound) begin
      @(posedge tx_ck500);
      #1;
      clocks++;
      if (setting() > highest) highest = setting();
      if (model.clock_runs == 0) stopped = 1;
      read_register(3'd1, value);
      if (clocks >= 3 && value[7] == 1'b0 && (value[2] || value[3])) begin
        outcome = value[2] ? 1 : 0;
        break;
      end
    end
  endtask

  task automatic read_limit(output int limit);
    logic [31:0] value;
    read_register(3'd4, value);
    limit = value[30:24];
  endtask

  task automatic wait_lock();
    int waited = 0;
    while (waited < LOCK_LIMIT && slot_lock !== 1'b1) begin
      @(posedge rx_ck500);
      #1;
      waited++;
    end
    if (slot_lock !== 1'b1) begin
      miss($sformatf("no slot lock within %0d word clocks of training", LOCK_LIMIT));
      finish();
    end
  endtask

  task automatic read_eye(output int first, output int last);
    logic [31:0] value;
    // the trainer's edges cross to the TX word clock in a few clocks
    words(12);
    read_register(3'd7, value);
    first = value[6:0];
    last = value[14:8];
    $display("eye_first = %0d", first);
    $display("eye_last = %0d", last);
  endtask

  // sweep of the delay setting through the override register

  int swept[SETTINGS];

  task automatic hold_setting(int target);
    int waited = 0;
    write_register(3'd4, 32'h1_0000 | (target << 8) | target);
    while (setting() != target && waited < 2 * SETTINGS) begin
      @(posedge rx_ck500);
      #1;
      waited++;
    end
    if (setting() != target) begin
      miss($sformatf("the override did not reach setting %0d", target));
      finish();
    end
  endtask

  task automatic release_setting();
    write_register(3'd4, 0);
    words(12);
  endtask

  task automatic count_errors(int window, output int count);
    logic [31:0] start_count, end_count;
    read_register(3'd5, start_count);
    words(window);
    read_register(3'd5, end_count);
    count = end_count - start_count;
  endtask

  // waits for the TX copy of ERR_COUNT to change, and gives the word clock it changed on
  int tx_word = 0;
  always @(posedge tx_ck500) tx_word++;

  task automatic next_snapshot(output logic [31:0] value, output int at);
    logic [31:0] now;
    read_register(3'd5, value);
    for (int i = 0; i < 64; i++) begin
      @(posedge tx_ck500);
      #1;
      read_register(3'd5, now);
      if (now != value) break;
    end
    if (now == value) miss("ERR_COUNT did not change for 64 word clocks");
    value = now;
    at = tx_word;
  endtask

  task automatic measure(int target, int window, output int count);
    hold_setting(target);
    words(SKIP_WORDS);
    count_errors(window, count);
  endtask

  // The trainer's rule: the first run of error-free settings after a failing one, closed by
  // a failing one. Returns 0 while the map holds no such run yet.
  function automatic bit first_eye(int map[SETTINGS], int upto, output int first, output int last);
    bit seen_fail = 0, in_run = 0;
    first = -1;
    last = -1;
    for (int s = 0; s <= upto; s++) begin
      if (map[s] > 0) begin
        if (in_run) begin
          last = s - 1;
          return 1;
        end
        seen_fail = 1;
      end else if (seen_fail && !in_run) begin
        in_run = 1;
        first = s;
      end
    end
    return 0;
  endfunction

  // Sweeps up from setting 0 to the failing setting that closes the first complete eye, with
  // FORCED (if not negative) counted as failing whatever it reads, and never above HIGHEST.
  // The eye is clean when its edge settings read no error over EDGE_WORDS and the settings
  // outside read CLEAR_FAIL or more.
  task automatic find_eye(int forced, output bit found, output bit clean, output int first,
                          output int last, input int highest = SETTINGS - 1);
    int long_first, long_last;
    found = 0;
    clean = 0;
    foreach (swept[s]) swept[s] = -1;
    for (int s = 0; s <= highest; s++) begin
      measure(s, SWEEP_WORDS, swept[s]);
      if (s == forced && swept[s] == 0) swept[s] = CLEAR_FAIL;
      if (first_eye(swept, s, first, last)) begin
        found = 1;
        break;
      end
    end
    if (!found) return;
    measure(first, EDGE_WORDS, long_first);
    measure(last, EDGE_WORDS, long_last);
    clean = long_first == 0 && long_last == 0 && swept[first - 1] >= CLEAR_FAIL &&
            swept[last + 1] >= CLEAR_FAIL;
    $display("# eye at phase offset %.4f UI: settings %0d to %0d, %0d and %0d errors outside, %0d and %0d at the edges over %0d words",
             phase_offset_ui, first, last, swept[first - 1], swept[last + 1], long_first,
             long_last, EDGE_WORDS);
  endtask

  // The trained setting must be the middle of the expected eye, and EYE its edges.
  task automatic check_trained(int first, int last);
    int eye_first, eye_last;
    read_eye(eye_first, eye_last);
    if (eye_first != first || eye_last != last)
      miss($sformatf("EYE reads %0d to %0d, the settings without errors are %0d to %0d",
                     eye_first, eye_last, first, last));
    if (2 * trained_setting < first + last - 1 || 2 * trained_setting > first + last + 1)
      miss($sformatf("trained setting %0d is not the middle of %0d to %0d", trained_setting,
                     first, last));
  endtask

  // cases

  // 1: the codes found from reset are the model's own crossing, in the driver and the
  // termination at once
  task automatic case_calibration();
    real weight[CONDITIONS];
    int expect_pu = -1, expect_pd = -1;
    int changes_before;
    real done_at, driver_at = -1, term_at = -1;
    logic [31:0] value;

    // The search keeps a bit while the legs are too weak, so it ends on the highest code that
    // leaves the pad below 3/4 VDD (PU) or above 1/4 VDD (PD), on the model's comparators.
    condition_weights(corner_vdd, corner_temp, weight);
    for (int code = 0; code < 64; code++) begin
      if (replica_pad(1, leg_conductance(1, code, weight), corner_vdd) <= 0.75 * corner_vdd + cmp_hi_offset[0])
        expect_pu = code;
      if (replica_pad(0, leg_conductance(0, code, weight), corner_vdd) > 0.25 * corner_vdd + cmp_lo_offset[0])
        expect_pd = code;
    end
    $display("expected_pu = %0d", expect_pu);
    $display("expected_pd = %0d", expect_pd);
    $display("# PU %.2f and %.2f Ohm at codes %0d and %0d, PD %.2f and %.2f Ohm", 
             impedance(leg_conductance(1, expect_pu, weight)),
             impedance(leg_conductance(1, expect_pu + 1, weight)), expect_pu, expect_pu + 1,
             impedance(leg_conductance(0, expect_pd, weight)),
             impedance(leg_conductance(0, expect_pd + 1, weight)));

    fork
      calibrate();
      begin
        wait (cal_done === 1'b1);
        done_at = $realtime;
        @(posedge tx_ck2 iff code_ld === 1'b1);
        driver_at = $realtime;
      end
      begin
        wait (cal_done === 1'b1);
        @(posedge rx_ck2 iff term_ld === 1'b1);
        term_at = $realtime;
      end
    join_any
    words(16);
    disable fork;

    if (cal_clocks < 0) begin
      miss($sformatf("cal_done not raised within %0d word clocks", CAL_LIMIT));
      return;
    end
    $display("cal_word_clocks = %0d", cal_clocks);
    read_register(3'd6, value);
    $display("cal_cycles_register = %0d", value);
    if (cal_fail !== 1'b0) miss("cal_fail raised on a healthy replica");
    // the count starts when the reset synchroniser releases, two clocks after the reset
    if (value != cal_clocks - 2)
      miss($sformatf("CAL_CYCLES reads %0d against %0d word clocks seen", value, cal_clocks));

    read_register(3'd2, value);
    $display("pu_code = %0d", value[5:0]);
    $display("pd_code = %0d", value[13:8]);
    if (value[5:0] != expect_pu || value[13:8] != expect_pd)
      miss($sformatf("DRV_CODE holds %0d and %0d, the model's crossing is at %0d and %0d",
                     value[5:0], value[13:8], expect_pu, expect_pd));
    if (pu_code != expect_pu || pd_code != expect_pd)
      miss($sformatf("driver code register got %0d and %0d", pu_code, pd_code));
    if (term_pu != expect_pu || term_pd != expect_pd)
      miss($sformatf("termination holds %0d and %0d", term_pu, term_pd));

    // "at once": within 8 word clocks of cal_done, long before the first update slot
    if (driver_at < 0 || driver_at - done_at > 8 * 4 * BYTE_PERIOD)
      miss("the driver did not take the codes within 8 word clocks of cal_done");
    else
      $display("driver_load_ns = %.2f", (driver_at - done_at) * 1e-3);
    if (term_at < 0 || term_at - done_at > 8 * 4 * BYTE_PERIOD)
      miss("the termination did not load within 8 word clocks of cal_done");
    else
      $display("termination_load_ns = %.2f", (term_at - done_at) * 1e-3);
  endtask

  // 2: cmp_hi held at 0 from reset, so the PU search ends at 63
  task automatic case_stuck_comparator();
    logic [31:0] value;
    int count = 0;
    hi_stuck = 1;
    #(RESET_RELEASE - $realtime);
    tx_rst = 0;
    rx_rst = 0;
    while (count < CAL_LIMIT && cal_fail !== 1'b1) begin
      @(posedge tx_ck500);
      #1;
      count++;
    end
    if (cal_fail !== 1'b1) miss($sformatf("cal_fail not raised within %0d word clocks", CAL_LIMIT));
    else $display("cal_fail_word_clocks = %0d", count);

    // codes must stay at 32 for the rest of the run, through two update intervals
    for (int i = 0; i < 2 * INTERVAL; i++) begin
      @(posedge tx_ck500);
      #1;
      if (cal_done !== 1'b0) begin
        miss("cal_done raised with a stuck comparator");
        break;
      end
    end
    read_register(3'd1, value);
    if (value[1:0] != 2'b10) miss($sformatf("STATUS reads cal_done %0d cal_fail %0d", value[0], value[1]));
    read_register(3'd2, value);
    if (value[13:0] != 14'h2020) miss($sformatf("DRV_CODE reads %0d and %0d, not 32", value[5:0], value[13:8]));
    if (pu_code != 32 || pd_code != 32 || code_changes != 0)
      miss($sformatf("the driver moved: codes %0d and %0d, %0d changes", pu_code, pd_code, code_changes));
    if (term_pu != 32 || term_pd != 32)
      miss($sformatf("the termination moved to %0d and %0d", term_pu, term_pd));
  endtask

  // 11: cmp_lo held at 0 during tracking: the PD replica code runs down to 1 and stays, and
  // the time-out raises cal_fail 64 word clocks later
  task automatic case_tracking_timeout();
    int count = 0, still = 0, at_end = -1;
    longint loads_at_fail;
    require_calibration();
    lo_stuck = 1;
    while (count < 4000 && cal_fail !== 1'b1) begin
      @(posedge tx_ck500);
      #1;
      count++;
      if (rep_pd == 6'd1 && at_end < 0) at_end = count;
    end
    if (cal_fail !== 1'b1) begin
      miss("cal_fail not raised within 4000 word clocks of a stuck cmp_lo");
      return;
    end
    if (at_end < 0) miss("the PD replica code did not run down to 1");
    else begin
      $display("timeout_word_clocks = %0d", count - at_end);
      if (count - at_end < 64 || count - at_end > 64 + 12)
        miss($sformatf("cal_fail rose %0d word clocks after the code stopped, not 64", count - at_end));
    end
    loads_at_fail = driver_loads;
    words(3 * INTERVAL);
    if (driver_loads != loads_at_fail) miss("the driver codes moved after cal_fail");
  endtask

  // 3: the error-free settings reach both ends of the range, and the trainer must take the
  // complete eye between them
  task automatic case_split_eye();
    real centre, shift, base;
    int first, last, end_low, end_high;
    bit found, clean;

    require_calibration();
    hold_setting(0);
    words(8);

    // Setting 127 sits the range's fraction of a UI after setting 0 on the eye, so an offset
    // that puts the two either side of the eye's centre opens both ends.
    centre = (eye_left_ui + eye_right_ui) / 2;
    shift = (delay[SETTINGS - 1] - delay[0]) / UI;
    shift = shift - $floor(shift + 0.5);
    base = centre - shift / 2 - phase_ui;
    base = base - $floor(base);

    for (int k = 0; k < 4; k++) begin
      phase_offset_ui = base + k * step_ui() / 4;
      find_eye(-1, found, clean, first, last);
      if (found && clean) break;
    end
    $display("phase_offset_ui = %.4f", phase_offset_ui);
    measure(0, EDGE_WORDS, end_low);
    measure(SETTINGS - 1, EDGE_WORDS, end_high);
    if (end_low != 0 || end_high != 0)
      miss($sformatf("the eye does not reach both ends: %0d and %0d errors at 0 and 127", end_low, end_high));
    if (!found) begin
      miss("no complete eye in the sweep");
      return;
    end
    if (!clean) miss("no offset gave an eye with clean edges");
    if (first == 0 || last == SETTINGS - 1) miss("the expected eye touches an end");
    release_setting();

    train();
    check_trained(first, last);
  endtask

  // 4: the sampling instant jumps 1 UI while the trainer walks the closed settings before
  // the first complete eye, then again after lock
  task automatic case_slip();
    int first, last, jump_at, at_zero, count;
    real jump;
    bit found, clean;
    logic [31:0] value;

    require_calibration();

    // The eye the trainer meets after the jump is the one of the later phase.
    for (int k = 0; k < 4; k++) begin
      jump = 1.0 + k * step_ui() / 4;
      phase_offset_ui = jump;
      find_eye(-1, found, clean, first, last);
      if (found && clean) break;
    end
    if (!found) begin
      miss("no complete eye in the sweep after the jump");
      return;
    end
    jump_at = -1;
    for (int s = 0; s < first; s++)
      if (swept[s] > 0) begin
        jump_at = s;
        break;
      end
    phase_offset_ui = jump - 1.0;
    measure(jump_at, SWEEP_WORDS, at_zero);
    $display("jump_setting = %0d", jump_at);
    if (at_zero == 0) miss($sformatf("setting %0d reads no errors before the jump", jump_at));
    if (!clean) miss("the eye after the jump has unclean edges");
    release_setting();

    fork
      train();
      begin
        // the trainer first walks down to 0 from wherever the sweep left the setting
        wait (setting() == 0);
        wait (setting() == jump_at);
        words(30);
        phase_offset_ui = jump;
      end
    join

    if (phase_offset_ui != jump) miss("the jump did not happen during the walk");
    check_trained(first, last);
    if (swept[first - 1] == 0 || swept[last + 1] == 0) miss("the trained run is not a complete eye");

    // one slip after lock costs each lane at most 7 bits and keeps the lock
    wait_lock();
    words(100);
    write_register(3'd5, 0);
    words(16);
    phase_offset_ui = jump + 1.0;
    words(INTERVAL + 100);
    read_register(3'd5, value);
    $display("slip_errors = %0d", value);
    if (value == 0 || value > 7 * 16)
      miss($sformatf("a slip on 16 lanes counted %0d errors, not 1 to 112", value));
    if (slot_lock !== 1'b1 || lock_lost !== 1'b0) miss("the slip dropped the slot lock");
  endtask

  // 5: a lone 1 after six zeros read as 0. The checker counts the 12 zeros of the run and
  // the two ones after it, which b[n-6] xor b[n-7] now predicts as 0: 14 errors.
  task automatic case_lone_one();
    logic [31:0] value;
    require_calibration();
    train();
    wait_lock();
    words(100);
    write_register(3'd5, 0);
    words(16);
    flip_armed = 1;
    words(64);
    if (flips != 1) miss("no lone 1 after six zeros was found on the lane");
    words(INTERVAL + 100);
    read_register(3'd5, value);
    $display("lone_one_errors = %0d", value);
    if (value != 14) miss($sformatf("a lone 1 read as 0 counted %0d errors, not 14", value));
    if (slot_lock !== 1'b1 || lock_lost !== 1'b0) miss("the lone 1 dropped the slot lock");
  endtask

  // 6: a lane stuck at 0 after lock counts errors and drops the lock with its flag
  task automatic case_stuck_lane();
    logic [31:0] value, start_count, end_count;
    int waited = 0, errors, start_word, end_word;
    require_calibration();
    train();
    wait_lock();
    words(100);
    lane_stuck = 1;
    while (waited < 64 && lock_lost !== 1'b1) begin
      @(posedge rx_ck500);
      #1;
      waited++;
    end
    $display("lock_lost_words = %0d", waited);
    if (lock_lost !== 1'b1) miss("lock_lost not set within 64 words of a stuck lane");
    if (waited > 8) miss($sformatf("lock_lost took %0d words", waited));
    words(32);
    read_register(3'd1, value);
    if (value[5:4] != 2'b10) miss($sformatf("STATUS reads slot_lock %0d lock_lost %0d", value[4], value[5]));

    // Every bit of the stuck lane lies in a run of over 44 zeros, so each word adds 32. The
    // count reaches the register in snapshots, so the window runs from one new snapshot to
    // the first one 64 word clocks or more later.
    next_snapshot(start_count, start_word);
    words(64);
    next_snapshot(end_count, end_word);
    errors = end_count - start_count;
    $display("stuck_lane_errors = %0d", errors);
    $display("stuck_lane_words = %0d", end_word - start_word);
    if (errors != 32 * (end_word - start_word))
      miss($sformatf("a stuck lane counted %0d errors over %0d words, not 32 a word", errors,
                     end_word - start_word));
  endtask

  // 7: supply and temperature move the replica; every driver code change lands in an idle
  // word and the termination follows it in its predicted slot
  task automatic case_update();
    longint changes_before, idle_before, errors_before;
    logic [31:0] value;
    int drive_pu[$], drive_pd[$];
    logic [5:0] last_pu, last_pd;

    require_calibration();
    train();
    wait_lock();
    words(100);
    write_register(3'd5, 0);
    watch_terms = 1;
    changes_before = code_changes;
    idle_before = code_changes_idle;
    errors_before = bit_errors;
    last_pu = pu_code;
    last_pd = pd_code;

    // supply down 5% at once, temperature from 25 to 100 C over four intervals
    vdd = 0.95 * corner_vdd;
    for (int i = 0; i < 8 * INTERVAL; i++) begin
      @(posedge tx_ck500);
      if (i < 4 * INTERVAL) temp = corner_temp + (100 - corner_temp) * i / (4.0 * INTERVAL);
      if (pu_code != last_pu || pd_code != last_pd) begin
        last_pu = pu_code;
        last_pd = pd_code;
        drive_pu.push_back(pu_code);
        drive_pd.push_back(pd_code);
      end
    end
    words(2 * INTERVAL);
    watch_terms = 0;

    $display("update_changes = %0d", code_changes - changes_before);
    $display("update_changes_outside_idle = %0d",
             (code_changes - changes_before) - (code_changes_idle - idle_before));
    $display("termination_loads = %0d", term_loads);
    $display("# the model delivers a byte on rx_q %.0f ps after taking it from tx_d", model.latency);
    if (code_changes == changes_before) miss("the update never moved the driver code");
    if (code_changes - changes_before != code_changes_idle - idle_before || code_change_in_idle !== 1'b1)
      miss("a driver code change reached the pad outside the idle word");
    if (term_misplaced != 0)
      miss($sformatf("%0d termination loads fell outside the idle word, the last %.0f ps after its middle",
                     term_misplaced, term_offset));
    if (term_loads != drive_pu.size())
      miss($sformatf("%0d driver code changes but %0d termination loads", drive_pu.size(), term_loads));
    else
      foreach (drive_pu[i])
        if (term_load_pu[i] != drive_pu[i] || term_load_pd[i] != drive_pd[i])
          miss($sformatf("termination load %0d took %0d and %0d, the driver %0d and %0d", i,
                         term_load_pu[i], term_load_pd[i], drive_pu[i], drive_pd[i]));
    read_register(3'd5, value);
    $display("update_errors = %0d", value);
    if (value != 0 || bit_errors != errors_before)
      miss($sformatf("errors during the update: %0d counted, %0d in the model", value,
                     bit_errors - errors_before));
  endtask

  // 8: two words of zeros from the user after lock: the lock neither drops nor moves
  task automatic case_zero_payload();
    logic [31:0] value;
    longint errors_before;
    bit dropped = 0;
    require_calibration();
    train();
    wait_lock();
    words(100);
    write_register(3'd5, 0);
    errors_before = bit_errors;

    fork
      begin
        // prbs_en low for exactly two word clocks, with tx_payload all zeros
        @(negedge tx_ck500);
        reg_we = 1;
        reg_addr = 3'd0;
        reg_wdata = 32'h07;
        @(negedge tx_ck500);
        reg_we = 0;
        @(negedge tx_ck500);
        reg_we = 1;
        reg_wdata = 32'h17;
        @(negedge tx_ck500);
        reg_we = 0;
      end
      begin
        // two idle slots after the zero words
        repeat (2 * INTERVAL + 200) begin
          @(posedge rx_ck500);
          #1;
          if (slot_lock !== 1'b1 || lock_lost !== 1'b0) dropped = 1;
        end
      end
    join
    if (dropped) miss("the slot lock dropped after the zero payload words");
    read_register(3'd5, value);
    $display("zero_payload_errors = %0d", value);
    if (value != 0) miss($sformatf("%0d errors counted after the zero payload words", value));
    if (bit_errors != errors_before) miss("the model saw bit errors");
  endtask

  // 9: the eye's edges are found by holding each setting; training must end in its middle
  // with EYE holding its edges
  task automatic case_known_edges();
    int first, last;
    bit found, clean;
    require_calibration();
    for (int k = 0; k < 4; k++) begin
      phase_offset_ui = 0.5 + k * step_ui() / 4;
      find_eye(-1, found, clean, first, last);
      if (found && clean) break;
    end
    $display("phase_offset_ui = %.4f", phase_offset_ui);
    if (!found) begin
      miss("no complete eye in the sweep");
      return;
    end
    if (!clean) miss("no offset gave an eye with clean edges");
    release_setting();
    train();
    check_trained(first, last);
  endtask

  // 10: the eye drifts by 0.25 UI after training; the monitor loop must keep dly_code within
  // one step of its middle without errors
  task automatic case_drift();
    localparam int DRIFT_WORDS = 32 * INTERVAL;
    real worst = 0, off;
    logic [31:0] value;
    longint errors_before;
    require_calibration();
    train();
    wait_lock();
    write_register(3'd5, 0);
    errors_before = bit_errors;
    for (int i = 0; i < DRIFT_WORDS + 2 * INTERVAL; i++) begin
      @(posedge rx_ck500);
      #3;
      if (i < DRIFT_WORDS) phase_offset_ui = 0.25 * i / DRIFT_WORDS;
      off = ((eye_left_ui + eye_right_ui) / 2 - phase_ui) / step_ui();
      if (i % 2048 == 0)
        $display("# word %0d: offset %.3f UI, setting %0d, mon %0d, middle - phase %.2f steps", i,
                 phase_offset_ui, setting(), $countones(mon_dly), off);
      if (off < 0) off = -off;
      if (off > worst) worst = off;
    end
    $display("drift_worst_steps = %.3f", worst);
    $display("drift_final_setting = %0d", setting());
    if (worst > 1.0) miss($sformatf("dly_code was %.2f steps from the eye's middle", worst));
    read_register(3'd5, value);
    $display("drift_errors = %0d", value);
    if (value != 0 || bit_errors != errors_before)
      miss($sformatf("errors during the drift: %0d counted, %0d in the model", value,
                     bit_errors - errors_before));
  endtask

  // 12: one lane never opens during the first training, so the walk reaches setting 50, where
  // the model's RX clock stops. The TX resets the RX and the attempt ends in train_fail. With
  // the lane open again, the second training walks only below the limit and ends in the
  // expected eye, and the termination holds the calibrated codes.
  // Phase offset, in eighths of a UI, at which a clean eye closes below the setting that
  // stops the RX clock, with that eye's edges. The run ends when there is none.
  task automatic place_eye_below_stop(output int first, output int last);
    bit found = 0, clean = 0;
    if (stop_setting >= SETTINGS) begin
      miss("the parameter file never stops the RX clock");
      finish();
    end
    for (int k = 0; k < 8 && !(found && clean); k++) begin
      phase_offset_ui = k / 8.0;
      find_eye(-1, found, clean, first, last, stop_setting - 2);
    end
    $display("phase_offset_ui = %.4f", phase_offset_ui);
    if (!found || !clean) begin
      miss($sformatf("no clean eye closes below setting %0d", stop_setting - 1));
      finish();
    end
    release_setting();
  endtask

  task automatic case_clock_stop();
    int first, last, waited, highest, stopped_at, limit;
    bit stopped;
    logic [31:0] value, codes;

    require_calibration();

    // an eye that closes below the limit the first attempt will leave
    place_eye_below_stop(first, last);

    // first attempt, on the TX word clock because the RX clock stops
    lane_stuck = 1;
    read_register(3'd0, value);
    write_register(3'd0, value | 32'h8);
    waited = 0;
    highest = 0;
    stopped = 0;
    stopped_at = -1;
    read_register(3'd1, value);
    while (waited < TRAIN_LIMIT && value[3] !== 1'b1 && value[2] !== 1'b1) begin
      @(posedge tx_ck500);
      #1;
      waited++;
      if (setting() > highest) highest = setting();
      if (!stopped && model.clock_runs == 0) begin
        stopped = 1;
        stopped_at = waited;
      end
      read_register(3'd1, value);
    end
    $display("first_walk_highest = %0d", highest);
    if (value[2] === 1'b1) miss("the first training ended in train_done with a lane that never opens");
    if (value[3] !== 1'b1) begin
      miss($sformatf("STATUS shows no train_fail within %0d word clocks", TRAIN_LIMIT));
      finish();
    end
    if (!stopped) miss("the first walk never stopped the RX clock");
    else $display("stop_to_fail_word_clocks = %0d", waited - stopped_at);
    if (train_fail !== 1'b1) miss("train_fail is low on the port while STATUS shows it");
    if (value[6] !== 1'b1) miss("STATUS shows no rx_reset after the watchdog's reset");
    read_limit(limit);
    $display("walk_limit_after_stop = %0d", limit);
    if (limit >= stop_setting) miss($sformatf("the walk limit reads %0d after a stop at %0d", limit, stop_setting));

    // the RX reset clears the delay lines and the clock runs again
    repeat (32) @(posedge tx_ck500);
    #1;
    if (model.clock_runs != 1 || setting() != 0)
      miss($sformatf("after the RX reset the clock runs %0d at setting %0d", model.clock_runs, setting()));
    read_register(3'd2, codes);
    if (term_pu != codes[5:0] || term_pd != codes[13:8])
      miss($sformatf("after the RX reset the termination holds %0d and %0d, DRV_CODE %0d and %0d",
                     term_pu, term_pd, codes[5:0], codes[13:8]));

    // second attempt below the limit
    lane_stuck = 0;
    highest = 0;
    fork
      train();
      forever begin
        @(posedge tx_ck500);
        if (setting() > highest) highest = setting();
      end
    join_any
    disable fork;
    $display("second_walk_highest = %0d", highest);
    if (highest >= stop_setting)
      miss($sformatf("the second walk reached setting %0d, where the clock stops", highest));
    check_trained(first, last);

    // termination as the driver, in the logic and in the model
    read_register(3'd2, codes);
    $display("termination_pu = %0d", term_pu);
    $display("termination_pd = %0d", term_pd);
    if (term_pu != codes[5:0] || term_pd != codes[13:8] ||
        model.term_now[11:0] != {codes[5:0], codes[13:8]} || model.term_now[12] !== 1'b1)
      miss($sformatf("the termination holds %0d and %0d (%0d and %0d in the model), DRV_CODE %0d and %0d",
                     term_pu, term_pd, model.term_now[11:6], model.term_now[5:0], codes[5:0],
                     codes[13:8]));
  endtask

  // 13: the monitor's line behind the data line (10 ps in monitor_offset, 25 ps in
  // monitor_scaling), and the clock path drifting by 0.43 UI as the temperature ramps from
  // FROM to TO C after training. CK must stay within one step of the moving middle of the eye
  // without errors, and only a loop that tracks around its own offset can do so. The eye's
  // left edge is placed EYE_START steps above setting 0 at the start. At -1.5 the trainer
  // takes the next eye and the monitor sees both of its edges. At 1.5 (monitor_clipped, a
  // cooling ramp) the trainer takes this one, and the monitor's left edge lies below code 0
  // until the eye has moved up.
  task automatic case_monitor_offset(real from = 0, real to = 100, real eye_start = -1.5);
    localparam int RAMP_WORDS = 64 * INTERVAL;
    localparam int CLIP_WATCH = 4 * INTERVAL;
    real worst = 0, off, shift;
    int start_setting, worst_word = 0;
    bit left_clipped = 0;
    logic [31:0] value;
    longint errors_before;
    temp = from;
    require_calibration();

    words(4);
    shift = ((eye_left_ui - phase_ui) / step_ui() - eye_start) * step_ui();
    phase_offset_ui = shift - $floor(shift);
    $display("phase_offset_ui = %.4f", phase_offset_ui);

    train();
    wait_lock();
    write_register(3'd5, 0);
    errors_before = bit_errors;
    start_setting = setting();
    for (int i = 0; i < RAMP_WORDS + 2 * INTERVAL; i++) begin
      @(posedge rx_ck500);
      #3;
      if (i < RAMP_WORDS) temp = from + (to - from) * i / RAMP_WORDS;
      if (i < CLIP_WATCH && mon_dly == '0) left_clipped = 1;
      off = ((eye_left_ui + eye_right_ui) / 2 - phase_ui) / step_ui();
      if (i % 4096 == 0)
        $display("# word %0d: %.1f C, setting %0d, mon %0d, middle - phase %.2f steps", i, temp,
                 setting(), $countones(mon_dly), off);
      if (off < 0) off = -off;
      if (off > worst) begin
        worst = off;
        worst_word = i;
      end
    end
    $display("# worst at word %0d", worst_word);
    $display("monitor_drift_steps = %0d", start_setting - setting());
    $display("monitor_worst_steps = %.3f", worst);
    $display("monitor_final_setting = %0d", setting());
    $display("monitor_left_clipped = %0d", left_clipped);
    if (eye_start > 0 && !left_clipped)
      miss("the monitor's first left search never reached code 0, so its left edge was not clipped");
    if (worst > 1.0) miss($sformatf("dly_code was %.2f steps from the eye's middle", worst));
    read_register(3'd5, value);
    $display("monitor_errors = %0d", value);
    if (value != 0 || bit_errors != errors_before)
      miss($sformatf("errors during the ramp: %0d counted, %0d in the model", value,
                     bit_errors - errors_before));
  endtask

  // 14: a clock stop while the monitor loop tracks. The testbench lowers the model's stopping
  // settings to the tracked setting, as a change of conditions that moved them would, so the
  // TX resets the RX while it tracks. A supply step just before makes one driver update, so
  // code_toggle reads 0 at the reset and only the termination's reload after a reset brings
  // its codes back. STATUS must show the sticky rx_reset until a write of one clears it, and
  // the walk limit must lie below the stop. A new training must then stay below that limit,
  // although its eye runs into the stopping settings, and its confirm renews the limit.
  task automatic case_tracking_stop();
    int first, last, waited, limit, outcome, clocks, highest, stop_at;
    longint loads_before;
    bit stopped;
    logic toggle_at_stop;
    logic [31:0] value, codes;

    require_calibration();
    place_eye_below_stop(first, last);
    train();
    wait_lock();
    words(INTERVAL);

    // one driver update, and the stop in the same interval
    loads_before = driver_loads;
    vdd = 0.95 * corner_vdd;
    waited = 0;
    while (waited < 4 * INTERVAL && driver_loads == loads_before) begin
      @(posedge tx_ck500);
      #1;
      waited++;
    end
    $display("driver_updates = %0d", driver_loads - loads_before);
    words(16);
    toggle_at_stop = logic_top.code_toggle;
    $display("toggle_at_stop = %0d", toggle_at_stop);
    if (toggle_at_stop !== 1'b0)
      miss("code_toggle reads 1 at the stop, so the reset does not test the reload");

    stop_at = setting();
    $display("tracked_setting = %0d", stop_at);
    lane_model_pkg::stop_setting = stop_at;
    waited = 0;
    while (waited < 16 && model.clock_runs == 1) begin
      @(posedge tx_ck500);
      #1;
      waited++;
    end
    if (model.clock_runs == 1) begin
      miss($sformatf("the RX clock still runs at setting %0d", setting()));
      finish();
      return;
    end

    // watchdog, and the RX back at setting 0
    repeat (64) @(posedge tx_ck500);
    #1;
    read_register(3'd1, value);
    $display("rx_reset_flag = %0d", value[6]);
    if (value[6] !== 1'b1) miss("STATUS shows no rx_reset after a stop during tracking");
    if (value[3] !== 1'b0) miss("STATUS shows train_fail after a stop during tracking");
    if (model.clock_runs != 1 || setting() != 0)
      miss($sformatf("after the RX reset the clock runs %0d at setting %0d", model.clock_runs, setting()));
    read_limit(limit);
    $display("walk_limit_after_stop = %0d", limit);
    if (limit != stop_at - 1)
      miss($sformatf("the walk limit reads %0d after a stop at setting %0d", limit, stop_at));

    // the termination's codes after the reset
    words(16);
    read_register(3'd2, codes);
    $display("termination_pu = %0d", term_pu);
    $display("termination_pd = %0d", term_pd);
    if (term_pu != codes[5:0] || term_pd != codes[13:8] ||
        model.term_now[11:0] != {codes[5:0], codes[13:8]} || model.term_now[12] !== 1'b1)
      miss($sformatf("after the RX reset the termination holds %0d and %0d (%0d and %0d in the model), DRV_CODE %0d and %0d",
                     term_pu, term_pd, model.term_now[11:6], model.term_now[5:0], codes[5:0],
                     codes[13:8]));

    // write-one-to-clear, which takes effect one word clock after the write
    write_register(3'd1, 32'hBF);
    repeat (2) @(posedge tx_ck500);
    #1;
    read_register(3'd1, value);
    if (value[6] !== 1'b1) miss("a write of 0 to rx_reset cleared it");
    write_register(3'd1, 32'h40);
    repeat (2) @(posedge tx_ck500);
    #1;
    read_register(3'd1, value);
    if (value[6] !== 1'b0) miss("a write of 1 to rx_reset did not clear it");

    // training below the limit
    request_training(TRAIN_BOUND, outcome, clocks, highest, stopped);
    $display("retrain_outcome = %0d", outcome);
    $display("retrain_highest = %0d", highest);
    if (outcome < 0)
      miss($sformatf("the training after the stop ended in neither train_done nor train_fail within %0d word clocks",
                     TRAIN_BOUND));
    if (stopped || highest >= stop_setting)
      miss($sformatf("the training after the stop walked to setting %0d, where the clock stops", highest));
    read_register(3'd1, value);
    if (value[6] !== 1'b0) miss("the training after the stop reset the RX again");
    read_limit(limit);
    $display("walk_limit_renewed = %0d", limit);
    if (limit != SETTINGS - 1) miss($sformatf("train_start did not renew the walk limit, which reads %0d", limit));
  endtask

  // 15: after each watchdog train_fail, train_start is written 1 to RETRY_OFFSETS word
  // clocks later, one offset an attempt, while the RX is reset. Every request must end in
  // train_done or train_fail within TRAIN_BOUND word clocks of its write.
  task automatic case_train_after_fail();
    localparam int RETRY_OFFSETS = 16;
    int first, last, waited, outcome, clocks, highest, worst = 0, done = 0;
    bit stopped;
    logic [31:0] value;

    require_calibration();
    place_eye_below_stop(first, last);
    for (int k = 1; k <= RETRY_OFFSETS; k++) begin
      // an attempt on a lane that never opens, which stops the clock
      lane_stuck = 1;
      read_register(3'd0, value);
      write_register(3'd0, value | 32'h8);
      waited = 0;
      while (waited < TRAIN_BOUND && train_fail !== 1'b1) begin
        @(posedge tx_ck500);
        #1;
        waited++;
      end
      if (train_fail !== 1'b1) begin
        miss($sformatf("the attempt before offset %0d shows no train_fail", k));
        finish();
      end

      lane_stuck = 0;
      repeat (k - 1) @(posedge tx_ck500);
      request_training(TRAIN_BOUND, outcome, clocks, highest, stopped);
      $display("# offset %0d: outcome %0d after %0d word clocks, highest setting %0d", k,
               outcome, clocks, highest);
      if (outcome < 0)
        miss($sformatf("train_start at offset %0d ended in neither train_done nor train_fail within %0d word clocks",
                       k, TRAIN_BOUND));
      else begin
        done += outcome;
        if (clocks > worst) worst = clocks;
      end
    end
    $display("retry_offsets = %0d", RETRY_OFFSETS);
    $display("retry_done = %0d", done);
    $display("retry_worst_word_clocks = %0d", worst);
  endtask

  // 16: train_start written while the RX tracks, and the RX clock stopped at the tracked
  // setting 0 to STOP_DELAYS - 1 word clocks after the write, one delay an attempt, so that
  // the stop meets the request in every phase of its handshake. The clock must stop only that
  // once, and the request must end in train_done or train_fail within TRAIN_BOUND word clocks
  // of its write. A request taken after the reset with the walk limit from before the stop
  // would walk into the stop again. The training after the reset fails in this eye, which
  // runs into the stop, or the stop cuts the training that had already taken the request.
  task automatic case_request_at_stop();
    localparam int STOP_DELAYS = 12;
    int first, last, outcome, clocks, highest, tracked, stops, limit, worst = 0;
    bit stopped, running;
    int stop_original;
    logic [31:0] value;

    require_calibration();
    place_eye_below_stop(first, last);
    stop_original = stop_setting;
    for (int delay = 0; delay < STOP_DELAYS; delay++) begin
      // Back to tracking. When the stop cut a training that had taken its request, the limit
      // stays lowered for one more training, which fails, and that one's confirm renews it.
      lane_model_pkg::stop_setting = stop_original;
      outcome = -1;
      for (int attempt = 0; attempt < 2 && outcome != 1; attempt++)
        request_training(TRAIN_BOUND, outcome, clocks, highest, stopped);
      if (outcome != 1) begin
        miss($sformatf("the training before delay %0d did not end in train_done", delay));
        finish();
        return;
      end
      words(256);
      tracked = setting();

      read_register(3'd0, value);
      write_register(3'd0, value | 32'h8);
      repeat (delay) @(posedge tx_ck500);
      lane_model_pkg::stop_setting = tracked;

      outcome = -1;
      stops = 0;
      running = 1;
      for (clocks = delay + 1; clocks <= TRAIN_BOUND; clocks++) begin
        @(posedge tx_ck500);
        #1;
        if (running && model.clock_runs == 0) stops++;
        running = model.clock_runs;
        read_register(3'd1, value);
        if (stops > 0 && value[7] == 1'b0 && (value[2] || value[3])) begin
          outcome = value[2] ? 1 : 0;
          break;
        end
      end
      read_limit(limit);
      $display("# delay %0d: tracked setting %0d, %0d stops, outcome %0d after %0d word clocks, limit %0d",
               delay, tracked, stops, outcome, clocks, limit);
      if (stops != 1)
        miss($sformatf("with the stop %0d word clocks after train_start the clock stopped %0d times",
                       delay, stops));
      if (outcome < 0)
        miss($sformatf("with the stop %0d word clocks after train_start the request ended in neither train_done nor train_fail within %0d word clocks",
                       delay, TRAIN_BOUND));
      else if (clocks > worst) worst = clocks;
      write_register(3'd1, 32'h40);
    end
    lane_model_pkg::stop_setting = stop_original;
    $display("stop_delays = %0d", STOP_DELAYS);
    $display("request_worst_word_clocks = %0d", worst);
  endtask

  // run

  // $finish ends the run at the end of the time step, so a case that stops early and returns
  // reaches the call after it in the same step, which must print nothing twice.
  bit finishing = 0;

  task automatic finish();
    if (finishing) return;
    finishing = 1;
    $display("case_misses = %0d", misses);
    $display("case_finished = 1");
    $finish;
  endtask

  initial begin
    #(RUN_LIMIT);
    $display("miss: the case did not finish within %.0f us", RUN_LIMIT * 1e-6);
    $fatal(1, "logic_tb: run limit reached");
  end

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_tb: no +case=NAME given");
    #1;
    $display("# lane model: sampler noise %.1f mV rms, random jitter %.1f ps rms, seed %0d",
             NOISE_MV, JITTER_PS, NOISE_SEED);
    case (name)
      "calibration":      case_calibration();
      "stuck_comparator": case_stuck_comparator();
      "tracking_timeout": case_tracking_timeout();
      "split_eye":        case_split_eye();
      "slip":             case_slip();
      "lone_one":         case_lone_one();
      "stuck_lane":       case_stuck_lane();
      "update":           case_update();
      "zero_payload":     case_zero_payload();
      "known_edges":      case_known_edges();
      "drift":            case_drift();
      "clock_stop":       case_clock_stop();
      "monitor_offset":   case_monitor_offset();
      "monitor_clipped":  case_monitor_offset(100, 0, 1.5);
      "monitor_scaling":  case_monitor_offset();
      "tracking_stop":    case_tracking_stop();
      "train_after_fail": case_train_after_fail();
      "request_at_stop":  case_request_at_stop();
      default:            $fatal(1, "logic_tb: no case %s", name);
    endcase
    finish();
  end

endmodule
