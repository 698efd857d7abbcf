`timescale 1ps/1ps

// Channel of the lane model alone: aggressor skew sweep and waveforms of given patterns
module wave_tb;
  import lane_model_pkg::*;

  real weight[CONDITIONS];
  real high, low, swing, phase;
  int pu, pd, term_pu, term_pd;

  // code whose leg array comes nearest to 50 Ohm at the corner
  function automatic int nearest_50(bit pull_up);
    int best = 0;
    real error, best_error;
    best_error = 1e9;
    for (int c = 0; c < 64; c++) begin
      error = impedance(leg_conductance(pull_up, 6'(c), weight)) - 50.0;
      if (error < 0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = c;
      end
    end
    return best;
  endfunction

  // Sampling phase at a delay setting, in ps from the decided bit's launch reference
  function automatic real setting_phase(int setting);
    real tap[TAPS];
    real at;
    int whole;
    at = clock_phase + clock_delay(setting, weight) + aperture;
    whole = pulse_taps(0, at, tap);
    return at - (whole - main_cursor(tap)) * UI;
  endfunction

  // Sampling instant of the CK sampler (bit 0) or the CKB sampler (bit 1), in ps of the
  // waveform's own time, at a delay setting. It must follow the instant that lane_model
  // computes in deliver(), which has no function of its own to call from here.
  function automatic real sampling_instant(int setting, bit odd);
    if (odd) return UI + clock_phase + clock_delay(setting, weight) + clock_skew(setting) + aperture_ckb;
    return clock_phase + clock_delay(setting, weight) + aperture;
  endfunction

  // Middle of the peak-distortion eye without aggressors, around the pulse's peak
  function automatic real eye_centre();
    real one, zero, peak_at, peak, left, right;
    peak = -1;
    peak_at = 0;
    for (int i = 0; i < EYE_POINTS; i++)
      if (pulse_at(0, i * UI / EYE_STEPS) > peak) begin
        peak = pulse_at(0, i * UI / EYE_STEPS);
        peak_at = i * UI / EYE_STEPS;
      end
    left = peak_at;
    right = peak_at;
    forever begin
      no_aggressor_levels(left - UI / EYE_STEPS, one, zero);
      if (one <= zero || left <= 0) break;
      left -= UI / EYE_STEPS;
    end
    forever begin
      no_aggressor_levels(right + UI / EYE_STEPS, one, zero);
      if (one <= zero || right >= (TAPS - 1) * UI) break;
      right += UI / EYE_STEPS;
    end
    return (left + right) / 2;
  endfunction

  function automatic void no_aggressor_levels(real tau, output real one, output real zero);
    real p;
    one = pulse_at(0, tau);
    zero = 0;
    for (int i = -TAPS; i <= TAPS; i++) begin
      if (i == 0) continue;
      p = pulse_at(0, tau + i * UI);
      if (p < 0) one += p;
      else zero += p;
    end
  endfunction

  // +sweep: eye height at the phase against the skew of both aggressors
  task automatic sweep();
    real skew, one, zero, height, worst_height, worst_skew;
    worst_height = 1e9;
    worst_skew = 0;
    for (int s = 0; s < SUBSTEPS; s++) begin
      skew = s * UI / SUBSTEPS;
      worst_levels(phase, skew, one, zero);
      height = swing * (one - zero);
      $display("skew_s[%0d] = %.6e", s, skew * 1e-12);
      $display("eye_height_v[%0d] = %.6f", s, height);
      if (height < worst_height) begin
        worst_height = height;
        worst_skew = skew;
      end
    end
    $display("worst_skew_s = %.6e", worst_skew * 1e-12);
    $display("worst_eye_height_v = %.6f", worst_height);
  endtask

  // +replica: comparator decisions at every replica code, through the model's replica
  logic cal_ck = 0, rep_dir = 1, cmp_hi, cmp_lo;
  logic [5:0] rep_pu = 0, rep_pd = 0;
  real corner_supply = 0, corner_temperature = 0;

  lane_replica replica (
    .cal_ck, .rep_pu, .rep_pd, .rep_dir, .vdd(corner_supply), .temp(corner_temperature),
    .cmp_hi, .cmp_lo, .pad()
  );

  task automatic replica_table();
    corner_supply = corner_vdd;
    corner_temperature = corner_temp;
    for (int side = 1; side >= 0; side--)
      for (int c = 0; c < 64; c++) begin
        rep_dir = side[0];
        rep_pu = 6'(c);
        rep_pd = 6'(c);
        #1000 cal_ck = 1;
        #1000 cal_ck = 0;
        if (side == 1) $display("cmp_hi[%0d] = %0d", c, cmp_hi);
        else $display("cmp_lo[%0d] = %0d", c, cmp_lo);
      end
  endtask

  // +pattern=FILE +out=FILE: victim's sampler input at UI/16
  string victim, aggressor[2];
  real skew;

  task automatic read_pattern(string path);
    int fd, got, streams;
    string key, value, rest;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "wave_tb: cannot open pattern file %s", path);
    streams = 0;
    skew = -1e9;
    victim = "";
    forever begin
      got = $fscanf(fd, "%s", key);
      if (got != 1) break;
      if (key[0] == "#") begin
        got = $fgets(rest, fd);
        continue;
      end
      if (key == "skew_s") begin
        got = $fscanf(fd, "%g", skew);
        if (got != 1) $fatal(1, "wave_tb: %s has no number after skew_s", path);
        skew *= 1e12;
        continue;
      end
      got = $fscanf(fd, "%s", value);
      if (got != 1) $fatal(1, "wave_tb: %s has no bits after %s", path, key);
      for (int i = 0; i < value.len(); i++)
        if (value[i] != "0" && value[i] != "1")
          $fatal(1, "wave_tb: %s line %s holds a character other than 0 and 1", path, key);
      if (key == "victim" && victim == "") victim = value;
      else if (key == "aggressor" && streams < 2) aggressor[streams++] = value;
      else $fatal(1, "wave_tb: %s has an unexpected line %s", path, key);
    end
    $fclose(fd);
    if (victim == "" || streams != 2 || skew < -1e8)
      $fatal(1, "wave_tb: %s needs skew_s, one victim line and two aggressor lines", path);
    if (aggressor[0].len() != victim.len() || aggressor[1].len() != victim.len())
      $fatal(1, "wave_tb: %s streams differ in length", path);
  endtask

  task automatic write_waveform(string path);
    int fd, bits, points;
    real t, sum;
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "wave_tb: cannot write %s", path);
    bits = victim.len();
    points = (bits + TAPS) * SUBSTEPS;
    $fdisplay(fd, "# time_s v_v");
    for (int i = 0; i < points; i++) begin
      t = i * UI / SUBSTEPS;
      sum = 0;
      for (int n = 0; n < bits; n++) begin
        if (victim[n] == "1") sum += pulse_at(0, t - n * UI);
        if (aggressor[0][n] == "1") sum += pulse_at(1, t - n * UI - skew);
        if (aggressor[1][n] == "1") sum += pulse_at(1, t - n * UI - skew);
      end
      $fdisplay(fd, "%.9e %.7f", t * 1e-12, low + swing * sum);
    end
    $fclose(fd);
    $display("points = %0d", points);
    $display("bits = %0d", bits);
    $display("skew_s = %.6e", skew * 1e-12);
  endtask

  initial begin
    string path, out;
    int setting;
    bit has_setting;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "wave_tb: no +params=FILE given");
    load(path);
    condition_weights(corner_vdd, corner_temp, weight);

    // codes: given, or nearest 50 Ohm on the model's own legs
    if (!$value$plusargs("pu_code=%d", pu)) pu = nearest_50(1);
    if (!$value$plusargs("pd_code=%d", pd)) pd = nearest_50(0);
    if (!$value$plusargs("term_pu=%d", term_pu)) term_pu = pu;
    if (!$value$plusargs("term_pd=%d", term_pd)) term_pd = pd;
    far_levels(6'(pu), 6'(pd), 1'b1, 6'(term_pu), 6'(term_pd), corner_vdd, weight, high, low);
    swing = high - low;

    has_setting = $value$plusargs("dly=%d", setting);
    if (has_setting && (setting < 0 || setting > SETTINGS - 1))
      $fatal(1, "wave_tb: delay setting %0d outside 0 to %0d", setting, SETTINGS - 1);
    if (has_setting) phase = setting_phase(setting);
    else phase = eye_centre();

    $display("# lane model channel: pulse at UI/%0d over %0d UI, corner %.3f V %.0f C",
             SUBSTEPS, TAPS, corner_vdd, corner_temp);
    $display("pu_code = %0d", pu);
    $display("pd_code = %0d", pd);
    $display("pu_ohm = %.3f", impedance(leg_conductance(1, 6'(pu), weight)));
    $display("pd_ohm = %.3f", impedance(leg_conductance(0, 6'(pd), weight)));
    $display("vhigh_v = %.7f", high);
    $display("vlow_v = %.7f", low);
    $display("swing_v = %.7f", swing);
    $display("cal_swing_v = %.6f", cal_swing);
    $display("phase_ui = %.5f", phase / UI);
    if (has_setting) begin
      $display("sample_ck_s = %.6e", sampling_instant(setting, 0) * 1e-12);
      $display("sample_ckb_s = %.6e", sampling_instant(setting, 1) * 1e-12);
    end

    if ($test$plusargs("sweep")) sweep();
    if ($test$plusargs("replica")) replica_table();
    if ($value$plusargs("pattern=%s", path)) begin
      if (!$value$plusargs("out=%s", out)) $fatal(1, "wave_tb: +pattern needs +out=FILE");
      read_pattern(path);
      write_waveform(out);
    end
    $finish;
  end

endmodule
