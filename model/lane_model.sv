`timescale 1ps/1ps

// Real-number model of the 16 data lanes, the forwarded clock path, the eye monitor and the
// replica. Each lane is evaluated only at its sampling instants, as a pulse sum of its own
// bits and its two neighbours' crosstalk, and its decision is delivered on rx_q a fixed
// number of RX byte clocks after the byte was taken from tx_d. The RX clocks are the divided
// clocks given to the model, stopped while the delay setting is at or above stop_setting.
module lane_model
  import lane_model_pkg::*;
(
  input  logic         tx_ck2,
  input  logic         tx_ck500,
  input  logic         fwd_ck2,
  input  logic         fwd_ck500,
  output logic         rx_ck2,
  output logic         rx_ck500,
  input  logic [127:0] tx_d,
  input  logic [5:0]   pu_code,
  input  logic [5:0]   pd_code,
  input  logic         code_ld,
  input  logic [5:0]   rep_pu,
  input  logic [5:0]   rep_pd,
  input  logic         rep_dir,
  input  logic         term_en,
  input  logic [5:0]   term_pu,
  input  logic [5:0]   term_pd,
  input  logic         term_ld,
  input  logic [126:0] dly,
  input  logic [126:0] mon_dly,
  input  real          vdd,
  input  real          temp,
  input  real          phase_offset_ui,
  output logic [127:0] rx_q,
  output logic         mon_q,
  output logic         cmp_hi,
  output logic         cmp_lo,
  output real          pu_ohm,
  output real          pd_ohm,
  output real          phase_ui,
  output real          eye_left_ui,
  output real          eye_right_ui,
  output real          min_margin_mv,
  output logic         code_change_in_idle,
  output logic [63:0]  code_changes,
  output logic [63:0]  code_changes_idle,
  output logic [63:0]  checked_bits,
  output logic [63:0]  bit_errors
);

  localparam int LANES = 16;
  localparam longint RING_BYTES = 64;
  localparam longint RING_BITS = 8 * RING_BYTES;
  localparam longint SER_LATENCY = longint'(sastune_pkg::SER_LATENCY);
  localparam real LAUNCH = SER_LATENCY * BYTE_PERIOD;
  localparam longint FRONT_LATENCY = longint'(sastune_pkg::FRONT_LATENCY);

  // parameters and RX latency
  real first_phase;  // first sample of a byte after its launch reference, at setting 0
  real latency;      // from taking a byte off tx_d to its delivery on rx_q
  int sample_log, samples_left;

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "lane model: no +params=FILE given");
    load(path);

    // optional log of the first samples: index, lane, phase (s), sampler input (V), bit
    sample_log = 0;
    if ($value$plusargs("sample_log=%s", path)) begin
      sample_log = $fopen(path, "w");
      if (sample_log == 0) $fatal(1, "lane model: cannot write %s", path);
      if (!$value$plusargs("sample_count=%d", samples_left)) samples_left = 4096;
    end

    // A byte leaves FRONT_LATENCY rx_ck2 edges after the last one at or before its first
    // sample at setting 0. Its last sample at the longest delay, with 2 UI of phase offset,
    // must come before that.
    first_phase = clock_phase + aperture + delay[0];
    latency = 0;
    if (BYTE_PERIOD + 7 * UI + longest_phase - first_phase + 2 * UI > FRONT_LATENCY * BYTE_PERIOD)
      $fatal(1, "lane model: the delay range (%g to %g ps) needs more than %0d byte clocks to rx_q",
             first_phase, longest_phase, FRONT_LATENCY);
  end

  // RX clocks. The enable changes only while both divided clocks are low, so every RX word
  // clock edge stays on a byte clock edge and no pulse is cut. The setting is the one the
  // thermometer lines hold now, so an RX reset that clears them restarts the clocks.
  bit clock_runs = 1;
  bit clock_resumed = 0;

  always @(negedge fwd_ck2)
    if (loaded && !fwd_ck500) begin
      if (!clock_runs && $countones(dly) < stop_setting) clock_resumed = 1;
      clock_runs = $countones(dly) < stop_setting;
    end

  assign rx_ck2 = fwd_ck2 & clock_runs;
  assign rx_ck500 = fwd_ck500 & clock_runs;

  lane_replica replica (
    .cal_ck(tx_ck500), .rep_pu, .rep_pd, .rep_dir, .vdd, .temp,
    .cmp_hi, .cmp_lo, .pad()
  );

  // transmitted bits, all lanes at each bit time
  logic [LANES-1:0] sent[RING_BITS];
  real launched[RING_BYTES];  // tx_ck2 edge that launched each byte
  logic [5:0] byte_pu[RING_BYTES];
  logic [5:0] byte_pd[RING_BYTES];
  bit byte_zero[RING_BYTES];
  bit byte_idle[RING_BYTES];
  longint tx_bytes;
  int zero_run;
  logic [5:0] driver_pu, driver_pd;

  function automatic int slot(longint index);
    return int'(index % RING_BYTES);
  endfunction

  function automatic logic [LANES-1:0] sent_at(longint bit_index);
    if (bit_index < 0 || bit_index >= 8 * tx_bytes) return '0;
    if (bit_index < 8 * tx_bytes - RING_BITS)
      $fatal(1, "lane model: bit %0d left the history before it was sampled", bit_index);
    return sent[int'(bit_index % RING_BITS)];
  endfunction

  // TX: serialiser input and driver code register

  always @(posedge tx_ck2) begin
    if (loaded) capture();
  end

  task automatic capture();
    longint b;
    int at;
    real weight[CONDITIONS];
    b = tx_bytes;
    at = slot(b);
    for (longint j = 0; j < 8; j++)
      for (int l = 0; l < LANES; l++) sent[int'((8 * b + j) % RING_BITS)][l] = tx_d[8 * l + int'(j)];
    launched[at] = $realtime - BYTE_PERIOD;
    byte_pu[at] = driver_pu;
    byte_pd[at] = driver_pd;

    // an idle word is 4 bytes of zeros on every lane
    byte_zero[at] = tx_d == '0;
    byte_idle[at] = 0;
    zero_run = byte_zero[at] ? zero_run + 1 : 0;
    if (zero_run >= 4)
      for (longint i = 0; i < 4; i++) byte_idle[slot(b - i)] = 1;

    if (code_ld && (pu_code != driver_pu || pd_code != driver_pd)) load_driver(b);
    tx_bytes = b + 1;

    condition_weights(vdd, temp, weight);
    pu_ohm = impedance(leg_conductance(1, driver_pu, weight));
    pd_ohm = impedance(leg_conductance(0, driver_pd, weight));
  endtask

  // New codes reach the legs with the byte now at the pad, the one launched SER_LATENCY byte
  // clocks ago and taken here one clock after its launch. The change counts as in the idle
  // word when that byte and the next are zero on every lane.
  task automatic load_driver(longint b);
    longint first;
    bit in_idle;
    first = b - SER_LATENCY + 1;
    if (first < 0) first = 0;
    for (longint i = first; i <= b; i++) begin
      byte_pu[slot(i)] = pu_code;
      byte_pd[slot(i)] = pd_code;
    end
    in_idle = b >= SER_LATENCY - 1 && byte_zero[slot(first)] && byte_zero[slot(first + 1)];
    code_changes = code_changes + 1;
    if (in_idle) code_changes_idle = code_changes_idle + 1;
    code_change_in_idle = in_idle && code_change_in_idle;
    driver_pu = pu_code;
    driver_pd = pd_code;
  endtask

  // RX: settings in force and when they changed

  int setting_now, setting_before, monitor_now, monitor_before;
  real setting_changed, monitor_changed, term_changed;
  logic [12:0] term_now, term_before;

  task automatic track_settings();
    int s;
    logic [12:0] term_next;
    s = $countones(dly);
    if (s != setting_now) begin
      setting_before = setting_now;
      setting_now = s;
      setting_changed = $realtime;
    end
    s = $countones(mon_dly);
    if (s != monitor_now) begin
      monitor_before = monitor_now;
      monitor_now = s;
      monitor_changed = $realtime;
    end
    term_next = {term_en, term_ld ? {term_pu, term_pd} : term_now[11:0]};
    if (term_next != term_now) begin
      term_before = term_now;
      term_now = term_next;
      term_changed = $realtime;
    end
  endtask

  // Noise and jitter, one seeded stream for the data samplers and one for the monitor. The
  // states are updated by plain assignments only: Verilator 5.046 turned a module variable
  // that reached a function only as an inout argument into a local, and the noise froze.
  longint unsigned data_state, monitor_state;
  real data_radius, data_angle, monitor_radius, monitor_angle;
  bit data_has_spare, monitor_has_spare;

  function automatic real data_normal();
    if (data_has_spare) begin
      data_has_spare = 0;
      return data_radius * $sin(data_angle);
    end
    data_state = next_state(data_state);
    data_radius = normal_radius(data_state);
    data_state = next_state(data_state);
    data_angle = normal_angle(data_state);
    data_has_spare = 1;
    return data_radius * $cos(data_angle);
  endfunction

  function automatic real monitor_normal();
    if (monitor_has_spare) begin
      monitor_has_spare = 0;
      return monitor_radius * $sin(monitor_angle);
    end
    monitor_state = next_state(monitor_state);
    monitor_radius = normal_radius(monitor_state);
    monitor_state = next_state(monitor_state);
    monitor_angle = normal_angle(monitor_state);
    monitor_has_spare = 1;
    return monitor_radius * $cos(monitor_angle);
  endfunction

  // far-end levels, kept for the codes last asked for
  logic [24:0] levels_key;
  real levels_high, levels_low;

  task automatic levels_for(logic [5:0] pu, logic [5:0] pd, logic [12:0] term, real weight[CONDITIONS]);
    real high, low;
    if ({pu, pd, term} == levels_key) return;
    far_levels(pu, pd, term[12], term[11:6], term[5:0], vdd, weight, high, low);
    levels_high = high;
    levels_low = low;
    levels_key = {pu, pd, term};
  endtask

  // RX: samplers and demux

  longint rx_bytes, last_delivered;
  int bytes_in_word;
  real word_margin;

  // Decisions wait here to be counted until the idle marks of their bits are known, which
  // takes the three bytes after the decided one.
  longint counted_bytes;
  int counted_in_word;
  longint pending_last[RING_BYTES];
  longint pending_decided[8 * RING_BYTES];
  logic [LANES-1:0] pending_q[8 * RING_BYTES];
  real pending_excess[8 * LANES * RING_BYTES];

  // start values
  initial begin
    rx_q = '0;
    mon_q = 0;
    pu_ohm = 0;
    pd_ohm = 0;
    phase_ui = 0;
    eye_left_ui = 0;
    eye_right_ui = 0;
    min_margin_mv = 0;
    code_change_in_idle = 1;
    code_changes = 0;
    code_changes_idle = 0;
    checked_bits = 0;
    bit_errors = 0;

    tx_bytes = 0;
    zero_run = 0;
    driver_pu = 6'd32;
    driver_pd = 6'd32;
    setting_now = 0;
    setting_before = 0;
    monitor_now = 0;
    monitor_before = 0;
    setting_changed = 0;
    monitor_changed = 0;
    term_now = {1'b0, 6'd32, 6'd32};
    term_before = term_now;
    term_changed = 0;
    data_state = NOISE_SEED;
    monitor_state = NOISE_SEED ^ 64'h9E37_79B9_7F4A_7C15;
    data_has_spare = 0;
    monitor_has_spare = 0;
    levels_key = '1;
    rx_bytes = 0;
    last_delivered = -1;
    bytes_in_word = 0;
    word_margin = 1e9;
    counted_bytes = 0;
    counted_in_word = 0;
  end

  always @(posedge rx_ck2) begin
    if (loaded) begin
      track_settings();
      if (clock_resumed) resume();
      if (rx_bytes < tx_bytes && due(rx_bytes, 0)) begin
        if (tx_bytes - rx_bytes > RING_BYTES - 8 || due(rx_bytes, 1))
          $fatal(1, "lane model: the RX byte clock fell %0d bytes behind the TX", tx_bytes - rx_bytes);
        if (rx_bytes == 0) latency = $realtime - launched[0] - BYTE_PERIOD;
        deliver(rx_bytes);
        last_delivered = rx_bytes;
        rx_bytes = rx_bytes + 1;
      end else begin
        rx_q <= '0;
      end
      while (counted_bytes < rx_bytes && pending_last[slot(counted_bytes)] + 3 < tx_bytes) begin
        count(counted_bytes);
        counted_bytes = counted_bytes + 1;
      end
      if (rx_bytes - counted_bytes > RING_BYTES - 8)
        $fatal(1, "lane model: %0d delivered bytes wait for their idle marks", rx_bytes - counted_bytes);
    end
  end

  // Bytes that fell due while the RX clock stood still are never sampled, nor counted.
  task automatic resume();
    clock_resumed = 0;
    if (rx_bytes < tx_bytes - (RING_BYTES - 8)) rx_bytes = tx_bytes - (RING_BYTES - 8);
    while (rx_bytes < tx_bytes && due(rx_bytes, 1)) rx_bytes = rx_bytes + 1;
    counted_bytes = rx_bytes;
    counted_in_word = 0;
    bytes_in_word = 0;
    word_margin = 1e9;
  endtask

  // Byte M is due at this edge when the last rx_ck2 edge at or before its first sample at
  // setting 0 lies FRONT_LATENCY edges back, and was due at the previous edge already if
  // EARLIER is set.
  function automatic bit due(longint m, bit earlier);
    real first_sample;
    first_sample = launched[slot(m)] + LAUNCH + first_phase;
    return first_sample < $realtime - (FRONT_LATENCY - 1 + earlier) * BYTE_PERIOD - 0.5;
  endfunction

  task automatic deliver(longint m);
    real weight[CONDITIONS];
    real delay_now, delay_before, skew_now, skew_before, base, phase, sample_time, jitter;
    real tap[TAPS], xtalk_tap[TAPS], acc[LANES];
    real swing, v, threshold;
    int whole, xtalk_whole, cursor;
    longint k, decided;
    logic [LANES-1:0] word, below, above;
    logic [12:0] term;
    logic [127:0] q;

    condition_weights(vdd, temp, weight);
    levels_key = '1;
    delay_now = clock_delay(setting_now, weight);
    delay_before = clock_delay(setting_before, weight);
    skew_now = clock_skew(setting_now);
    skew_before = clock_skew(setting_before);
    base = clock_phase + phase_offset_ui * UI;

    for (int j = 0; j < 8; j++) begin
      k = 8 * m + longint'(j);

      // CK samples the even bits and CKB the odd ones:
      // t_k = clock_phase + k UI + D + aperture + offset + jitter, and for CKB
      // t_k = clock_phase + k UI + D + ckb_skew + aperture_ckb + offset + jitter
      jitter = JITTER_PS * data_normal();
      if (j % 2 == 0) begin
        phase = base + delay_now + aperture + jitter;
        if (launched[slot(m)] + LAUNCH + j * UI + phase < setting_changed)
          phase = base + delay_before + aperture + jitter;
      end else begin
        phase = base + delay_now + skew_now + aperture_ckb + jitter;
        if (launched[slot(m)] + LAUNCH + j * UI + phase < setting_changed)
          phase = base + delay_before + skew_before + aperture_ckb + jitter;
      end
      sample_time = launched[slot(m)] + LAUNCH + j * UI + phase;
      if (sample_time > $realtime + 1.0)
        $fatal(1, "lane model: sample %0d falls after its delivery (phase %g ps)", k, phase);

      whole = pulse_taps(0, phase, tap);
      xtalk_whole = pulse_taps(1, phase - xtalk_skew, xtalk_tap);
      cursor = main_cursor(tap);
      decided = k + longint'(whole) - longint'(cursor);

      // levels of the decided bit's driver code and the termination at the instant
      term = sample_time < term_changed ? term_before : term_now;
      if (decided >= 0) levels_for(byte_pu[slot(decided >> 3)], byte_pd[slot(decided >> 3)], term, weight);
      else levels_for(driver_pu, driver_pd, term, weight);
      swing = levels_high - levels_low;

      // v = Vlow + (Vhigh - Vlow) * (sum of own pulses + crosstalk of lanes i-1 and i+1)
      foreach (acc[l]) acc[l] = 0;
      for (int i = 0; i < TAPS; i++) begin
        word = sent_at(k + longint'(whole) - longint'(i));
        if (word != '0)
          for (int l = 0; l < LANES; l++) if (word[l]) acc[l] += tap[i];
      end
      for (int i = 0; i < TAPS; i++) begin
        word = sent_at(k + longint'(xtalk_whole) - longint'(i));
        if (word != '0) begin
          below = {word[LANES-2:0], word[LANES-1]};
          above = {word[0], word[LANES-1:1]};
          for (int l = 0; l < LANES; l++) acc[l] += xtalk_tap[i] * (real'(below[l]) + real'(above[l]));
        end
      end

      for (int l = 0; l < LANES; l++) begin
        v = levels_low + swing * acc[l];
        threshold = vdd / 2 + sampler_offset[l % SEEDS];
        q[8 * l + j] = v + 1e-3 * NOISE_MV * data_normal() - threshold > 0;
        pending_q[8 * slot(m) + j][l] = q[8 * l + j];
        pending_excess[LANES * (8 * slot(m) + j) + l] = v - threshold;
        if (sample_log != 0 && samples_left > 0) begin
          $fdisplay(sample_log, "%0d %0d %.6e %.7f %0d", k, l, phase * 1e-12, v, decided);
          samples_left--;
          if (samples_left == 0) $fclose(sample_log);
        end
      end
      pending_decided[8 * slot(m) + j] = decided;
      if (j == 0 || (decided >> 3) > pending_last[slot(m)]) pending_last[slot(m)] = decided >> 3;
    end
    rx_q <= q;

    bytes_in_word++;
    if (bytes_in_word == 4) begin
      bytes_in_word = 0;
      observe(weight, base + aperture + delay_now);
    end
  endtask

  // Counters and margins of delivered byte M, outside idle words
  task automatic count(longint m);
    longint decided;
    logic [LANES-1:0] truth, q;
    real excess, margin;
    for (int j = 0; j < 8; j++) begin
      decided = pending_decided[8 * slot(m) + j];
      if (decided >= 0 && !byte_idle[slot(decided >> 3)]) begin
        truth = sent_at(decided);
        q = pending_q[8 * slot(m) + j];
        for (int l = 0; l < LANES; l++) begin
          checked_bits = checked_bits + 1;
          if (q[l] != truth[l]) bit_errors = bit_errors + 1;
          excess = pending_excess[LANES * (8 * slot(m) + j) + l];
          margin = truth[l] ? excess : -excess;
          if (margin < word_margin) word_margin = margin;
        end
      end
    end
    counted_in_word++;
    if (counted_in_word == 4) begin
      counted_in_word = 0;
      if (word_margin < 1e9) min_margin_mv = 1e3 * word_margin;
      word_margin = 1e9;
    end
  endtask

  // Sampling phase and peak-distortion eye, without jitter, in UI from the launch
  // reference of the decided bit
  task automatic observe(real weight[CONDITIONS], real phase);
    real tap[TAPS];
    real high, low, swing, left, right;
    int whole, cursor;
    whole = pulse_taps(0, phase, tap);
    cursor = main_cursor(tap);
    phase = phase - (whole - cursor) * UI;
    far_levels(driver_pu, driver_pd, term_now[12], term_now[11:6], term_now[5:0], vdd, weight, high, low);
    swing = high - low;
    eye_edges(phase, (vdd / 2 + offset_high - low) / swing, (vdd / 2 + offset_low - low) / swing,
              left, right);
    phase_ui = phase / UI;
    eye_left_ui = left / UI;
    eye_right_ui = right / UI;
  endtask

  // Eye monitor: lane 0's bit 0 of this word's first byte on CK, at the monitor's own delay.
  // The monitor line stops as the data line does, and mon_q then holds.

  always @(posedge rx_ck500) begin
    #1;
    if (loaded && rx_bytes > 0 && last_delivered == rx_bytes - 1 && monitor_now < stop_setting)
      monitor();
  end

  task automatic monitor();
    real weight[CONDITIONS];
    real tap[TAPS], xtalk_tap[TAPS];
    real phase, base, jitter, sample_time, v, sum;
    int whole, xtalk_whole, cursor;
    longint k, decided;
    logic [LANES-1:0] word;
    logic [12:0] term;

    // t = clock_phase + k UI + D_mon + aperture_mon + offset + jitter
    condition_weights(vdd, temp, weight);
    k = 8 * (rx_bytes - 1);
    jitter = JITTER_PS * monitor_normal();
    base = launched[slot(rx_bytes - 1)] + LAUNCH;
    phase = clock_phase + aperture_mon + phase_offset_ui * UI + jitter;
    if (base + monitor_delay(monitor_now, weight) + phase < monitor_changed)
      phase += monitor_delay(monitor_before, weight);
    else
      phase += monitor_delay(monitor_now, weight);
    sample_time = base + phase;
    if (sample_time > $realtime)
      $fatal(1, "lane model: monitor sample %0d falls after its delivery (phase %g ps)", k, phase);

    whole = pulse_taps(0, phase, tap);
    xtalk_whole = pulse_taps(1, phase - xtalk_skew, xtalk_tap);
    cursor = main_cursor(tap);
    decided = k + longint'(whole) - longint'(cursor);
    term = sample_time < term_changed ? term_before : term_now;
    levels_key = '1;
    if (decided >= 0) levels_for(byte_pu[slot(decided >> 3)], byte_pd[slot(decided >> 3)], term, weight);
    else levels_for(driver_pu, driver_pd, term, weight);

    sum = 0;
    for (int i = 0; i < TAPS; i++) begin
      word = sent_at(k + longint'(whole) - longint'(i));
      if (word[0]) sum += tap[i];
      word = sent_at(k + longint'(xtalk_whole) - longint'(i));
      sum += xtalk_tap[i] * (real'(word[1]) + real'(word[LANES-1]));
    end
    v = levels_low + (levels_high - levels_low) * sum;
    mon_q <= v + 1e-3 * NOISE_MV * monitor_normal() - vdd / 2 - sampler_offset[MONITOR_SEED] > 0;
  endtask

endmodule
