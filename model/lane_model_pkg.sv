`timescale 1ps/1ps

// Parameter set of the lane model and the equations that read it
package lane_model_pkg;

  // stated constants (times in ps, voltages in V)
  localparam real UI = 62.5;
  localparam real BYTE_PERIOD = 8 * UI;
  localparam int SUBSTEPS = 16;
  localparam int TAPS = 16;
  localparam int PULSE_POINTS = SUBSTEPS * TAPS;
  localparam real NOISE_MV = 1.0;
  localparam real JITTER_PS = 0.5;
  localparam longint unsigned NOISE_SEED = 64'h0000_0000_2545_F491;

  localparam int CONDITIONS = 4;
  localparam int LEG_VALUES = 7;
  localparam int SETTINGS = 128;
  localparam int COND_SETTINGS = 5;
  localparam int SEEDS = 10;
  localparam int MONITOR_SEED = 16 % SEEDS;

  // eye tables at UI/64 over the pulse
  localparam int EYE_STEPS = 64;
  localparam int EYE_POINTS = EYE_STEPS * TAPS;

  // parameter set, read once at time 0
  bit loaded = 0;
  real corner_vdd, corner_temp;
  real pu_g[CONDITIONS * LEG_VALUES];
  real pd_g[CONDITIONS * LEG_VALUES];
  real term_ratio;
  real pulse_victim[PULSE_POINTS + 1];
  real pulse_fext[PULSE_POINTS + 1];
  real cal_swing;
  real clock_phase;
  real aperture;
  real aperture_ckb;
  real aperture_mon;
  real delay[SETTINGS];
  real ckb_skew[SETTINGS];
  real mon_delay[SETTINGS];
  int delay_settings[COND_SETTINGS];
  real delay_cond[CONDITIONS * COND_SETTINGS];
  real sampler_offset[SEEDS];
  real cmp_hi_offset[SEEDS];
  real cmp_lo_offset[SEEDS];
  real xtalk_skew;
  real series_ohm;
  int stop_setting;

  // derived at load
  real corner_weight[CONDITIONS];
  real worst_one[EYE_POINTS];
  real worst_zero[EYE_POINTS];
  real offset_high, offset_low;
  real longest_phase;

  real record[$];

  function automatic real clamp(real x, real low, real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  // parameter file

  // Next record name, skipping comment lines. Returns 0 at the end of the file.
  function automatic bit next_name(int fd, output string name);
    string rest;
    int got;
    forever begin
      got = $fscanf(fd, "%s", name);
      if (got != 1) return 0;
      if (name.len() > 0 && name[0] == "#") got = $fgets(rest, fd);
      else return 1;
    end
  endfunction

  task automatic read_record(int fd, string path, string expected, int count);
    string name;
    int got, declared;
    real value;
    record.delete();
    if (!next_name(fd, name))
      $fatal(1, "lane model: %s ends before record %s", path, expected);
    if (name != expected)
      $fatal(1, "lane model: %s has record %s where %s belongs", path, name, expected);
    got = $fscanf(fd, "%d", declared);
    if (got != 1 || declared != count)
      $fatal(1, "lane model: %s record %s must hold %0d values", path, expected, count);
    for (int i = 0; i < count; i++) begin
      got = $fscanf(fd, "%g", value);
      if (got != 1)
        $fatal(1, "lane model: %s record %s is short (%0d of %0d values)", path, expected, i, count);
      record.push_back(value);
    end
  endtask

  task automatic load(string path);
    int fd;
    string name;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lane model: cannot open parameter file %s", path);

    read_record(fd, path, "corner_vdd", 1);
    corner_vdd = record[0];
    read_record(fd, path, "corner_temp", 1);
    corner_temp = record[0];
    read_record(fd, path, "ui", 1);
    if (record[0] < 62.4e-12 || record[0] > 62.6e-12)
      $fatal(1, "lane model: %s gives a UI of %g s, the model runs at 62.5 ps", path, record[0]);
    read_record(fd, path, "pu_g", CONDITIONS * LEG_VALUES);
    foreach (pu_g[i]) pu_g[i] = record[i];
    read_record(fd, path, "pd_g", CONDITIONS * LEG_VALUES);
    foreach (pd_g[i]) pd_g[i] = record[i];
    read_record(fd, path, "term_ratio", 1);
    term_ratio = record[0];
    read_record(fd, path, "pulse_victim", PULSE_POINTS);
    for (int i = 0; i < PULSE_POINTS; i++) pulse_victim[i] = record[i];
    read_record(fd, path, "pulse_fext", PULSE_POINTS);
    for (int i = 0; i < PULSE_POINTS; i++) pulse_fext[i] = record[i];
    read_record(fd, path, "cal_swing", 1);
    cal_swing = record[0];
    read_record(fd, path, "clock_phase", 1);
    clock_phase = record[0] * 1e12;
    read_record(fd, path, "aperture", 1);
    aperture = record[0] * 1e12;
    read_record(fd, path, "aperture_ckb", 1);
    aperture_ckb = record[0] * 1e12;
    read_record(fd, path, "aperture_mon", 1);
    aperture_mon = record[0] * 1e12;
    read_record(fd, path, "delay", SETTINGS);
    foreach (delay[i]) delay[i] = record[i] * 1e12;
    read_record(fd, path, "ckb_skew", SETTINGS);
    foreach (ckb_skew[i]) ckb_skew[i] = record[i] * 1e12;
    read_record(fd, path, "mon_delay", SETTINGS);
    foreach (mon_delay[i]) mon_delay[i] = record[i] * 1e12;
    read_record(fd, path, "delay_settings", COND_SETTINGS);
    foreach (delay_settings[i]) delay_settings[i] = int'(record[i]);
    read_record(fd, path, "delay_cond", CONDITIONS * COND_SETTINGS);
    foreach (delay_cond[i]) delay_cond[i] = record[i] * 1e12;
    read_record(fd, path, "sampler_offset", SEEDS);
    foreach (sampler_offset[i]) sampler_offset[i] = record[i];
    read_record(fd, path, "cmp_hi_offset", SEEDS);
    foreach (cmp_hi_offset[i]) cmp_hi_offset[i] = record[i];
    read_record(fd, path, "cmp_lo_offset", SEEDS);
    foreach (cmp_lo_offset[i]) cmp_lo_offset[i] = record[i];
    read_record(fd, path, "xtalk_skew", 1);
    xtalk_skew = record[0] * 1e12;
    read_record(fd, path, "series_ohm", 1);
    series_ohm = record[0];
    if (series_ohm < 0)
      $fatal(1, "lane model: %s gives a negative series resistance", path);
    read_record(fd, path, "stop_setting", 1);
    if (record[0] != $floor(record[0]) || record[0] < 0 || record[0] > SETTINGS)
      $fatal(1, "lane model: %s gives stop_setting %g, not a setting from 0 to %0d", path,
             record[0], SETTINGS);
    stop_setting = int'(record[0]);

    if (next_name(fd, name))
      $fatal(1, "lane model: %s has record %s after the last one (stop_setting)", path, name);
    $fclose(fd);

    check(path);
    derive();
    loaded = 1;
  endtask

  task automatic check(string path);
    if (corner_vdd < 0.3 || corner_vdd > 1.5)
      $fatal(1, "lane model: %s corner_vdd %g V is out of range", path, corner_vdd);
    if (term_ratio <= 0)
      $fatal(1, "lane model: %s term_ratio must be positive", path);
    if (delay_settings[0] != 0 || delay_settings[COND_SETTINGS - 1] != SETTINGS - 1)
      $fatal(1, "lane model: %s delay_settings must run from 0 to %0d", path, SETTINGS - 1);
    for (int i = 1; i < COND_SETTINGS; i++)
      if (delay_settings[i] <= delay_settings[i - 1])
        $fatal(1, "lane model: %s delay_settings must increase", path);
    for (int c = 0; c < CONDITIONS; c++)
      if (leg_sum(1, c, 63) <= 0 || leg_sum(0, c, 63) <= 0)
        $fatal(1, "lane model: %s leg conductance at code 63 is not positive", path);
  endtask

  task automatic derive();
    real shift;
    condition_weights(corner_vdd, corner_temp, corner_weight);

    offset_high = sampler_offset[0];
    offset_low = sampler_offset[0];
    foreach (sampler_offset[i]) begin
      if (sampler_offset[i] > offset_high) offset_high = sampler_offset[i];
      if (sampler_offset[i] < offset_low) offset_low = sampler_offset[i];
    end

    for (int i = 0; i < EYE_POINTS; i++)
      worst_levels(i * UI / EYE_STEPS, xtalk_skew, worst_one[i], worst_zero[i]);

    // latest sampling instant after a bit's launch reference, of CK, CKB and the monitor,
    // for the RX latency
    longest_phase = 0;
    foreach (delay[s]) begin
      if (delay[s] + aperture > longest_phase) longest_phase = delay[s] + aperture;
      if (delay[s] + ckb_skew[s] + aperture_ckb > longest_phase)
        longest_phase = delay[s] + ckb_skew[s] + aperture_ckb;
      if (mon_delay[s] + aperture_mon > longest_phase) longest_phase = mon_delay[s] + aperture_mon;
    end
    shift = 0;
    for (int c = 0; c < CONDITIONS; c++)
      for (int i = 0; i < COND_SETTINGS; i++)
        if (delay_cond[c * COND_SETTINGS + i] - corner_delay(i) > shift)
          shift = delay_cond[c * COND_SETTINGS + i] - corner_delay(i);
    longest_phase += shift + clock_phase;
  endtask

  // supply and temperature

  // Bilinear weights of the four fitted conditions, clamped outside them. Condition order:
  // (vdd, 0 C), (vdd, 100 C), (0.95 vdd, 0 C), (0.95 vdd, 100 C).
  function automatic void condition_weights(real vdd, real temp, output real weight[CONDITIONS]);
    real x, y;
    x = clamp((vdd - 0.95 * corner_vdd) / (0.05 * corner_vdd), 0, 1);
    y = clamp(temp / 100.0, 0, 1);
    weight[0] = x * (1 - y);
    weight[1] = x * y;
    weight[2] = (1 - x) * (1 - y);
    weight[3] = (1 - x) * y;
  endfunction

  // driver, termination and replica

  function automatic real leg_sum(bit pull_up, int condition, logic [5:0] code);
    int base;
    real g;
    base = condition * LEG_VALUES;
    g = pull_up ? pu_g[base] : pd_g[base];
    for (int b = 0; b < 6; b++)
      if (code[b]) g += pull_up ? pu_g[base + 1 + b] : pd_g[base + 1 + b];
    return g;
  endfunction

  function automatic real leg_conductance(bit pull_up, logic [5:0] code, real weight[CONDITIONS]);
    real g = 0;
    for (int c = 0; c < CONDITIONS; c++) g += weight[c] * leg_sum(pull_up, c, code);
    return g;
  endfunction

  function automatic real impedance(real conductance);
    return conductance > 1e-9 ? 1.0 / conductance : 1e9;
  endfunction

  // Far-end levels: driver leg array against the termination's PU and PD arrays
  function automatic void far_levels(logic [5:0] pu, logic [5:0] pd, logic term_on,
                                     logic [5:0] term_pu, logic [5:0] term_pd,
                                     real vdd, real weight[CONDITIONS],
                                     output real high, output real low);
    real g_pu, g_pd, g_term_pu, g_term_pd;
    g_pu = leg_conductance(1, pu, weight);
    g_pd = leg_conductance(0, pd, weight);
    g_term_pu = term_on ? term_ratio * leg_conductance(1, term_pu, weight) : 0;
    g_term_pd = term_on ? term_ratio * leg_conductance(0, term_pd, weight) : 0;

    // the trace's DC resistance in series with the driver
    g_pu = 1.0 / (1.0 / g_pu + series_ohm);
    g_pd = 1.0 / (1.0 / g_pd + series_ohm);
    high = vdd * (g_pu + g_term_pu) / (g_pu + g_term_pu + g_term_pd);
    low = vdd * g_term_pu / (g_pd + g_term_pu + g_term_pd);
  endfunction

  // Calibration pad against the precision 50 Ohm to mid-rail
  function automatic real replica_pad(logic drive_high, real conductance, real vdd);
    real divided;
    divided = (vdd / 2) * 50.0 / (impedance(conductance) + 50.0);
    return drive_high ? vdd / 2 + divided : vdd / 2 - divided;
  endfunction

  // clock path

  function automatic real corner_delay(int i);
    real d = 0;
    for (int c = 0; c < CONDITIONS; c++) d += corner_weight[c] * delay_cond[c * COND_SETTINGS + i];
    return d;
  endfunction

  // Shift of the clock path from the corner at the present supply and temperature, from the
  // condition table interpolated across its settings. Both lines take the same shift.
  function automatic real condition_shift(int setting, real weight[CONDITIONS]);
    real shift[COND_SETTINGS];
    int i;
    real f;
    for (int s = 0; s < COND_SETTINGS; s++) begin
      shift[s] = 0;
      for (int c = 0; c < CONDITIONS; c++)
        shift[s] += (weight[c] - corner_weight[c]) * delay_cond[c * COND_SETTINGS + s];
    end
    i = 0;
    while (i < COND_SETTINGS - 2 && setting > delay_settings[i + 1]) i++;
    f = real'(setting - delay_settings[i]) / real'(delay_settings[i + 1] - delay_settings[i]);
    return (1 - f) * shift[i] + f * shift[i + 1];
  endfunction

  function automatic int clamp_setting(int setting);
    return setting < 0 ? 0 : (setting > SETTINGS - 1 ? SETTINGS - 1 : setting);
  endfunction

  // pad to CK
  function automatic real clock_delay(int setting, real weight[CONDITIONS]);
    setting = clamp_setting(setting);
    return delay[setting] + condition_shift(setting, weight);
  endfunction

  // CKB's crossing after CK's, less 1 UI
  function automatic real clock_skew(int setting);
    return ckb_skew[clamp_setting(setting)];
  endfunction

  // pad to the monitor's sampler clock
  function automatic real monitor_delay(int setting, real weight[CONDITIONS]);
    setting = clamp_setting(setting);
    return mon_delay[setting] + condition_shift(setting, weight);
  endfunction

  // channel

  // Pulse response at TAU ps after the launch reference, linear between UI/16 samples
  function automatic real pulse_at(bit fext, real tau);
    real u, f;
    int s;
    u = tau / (UI / SUBSTEPS);
    if (u < 0 || u >= PULSE_POINTS) return 0;
    s = int'($floor(u));
    f = u - s;
    return fext ? (1 - f) * pulse_fext[s] + f * pulse_fext[s + 1]
                : (1 - f) * pulse_victim[s] + f * pulse_victim[s + 1];
  endfunction

  // Tap weights of a sampling instant PHASE ps after the launch reference of bit k:
  // tap[i] weighs bit k + whole - i, where whole is returned.
  function automatic int pulse_taps(bit fext, real phase, output real tap[TAPS]);
    int whole, s;
    real u, f;
    whole = int'($floor(phase / UI));
    u = (phase - whole * UI) / (UI / SUBSTEPS);
    s = int'($floor(u));
    if (s > SUBSTEPS - 1) s = SUBSTEPS - 1;
    f = u - s;
    for (int i = 0; i < TAPS; i++) begin
      int at = i * SUBSTEPS + s;
      tap[i] = fext ? (1 - f) * pulse_fext[at] + f * pulse_fext[at + 1]
                    : (1 - f) * pulse_victim[at] + f * pulse_victim[at + 1];
    end
    return whole;
  endfunction

  function automatic int main_cursor(real tap[TAPS]);
    int best = 0;
    for (int i = 1; i < TAPS; i++) if (tap[i] > tap[best]) best = i;
    return best;
  endfunction

  // Peak distortion at TAU ps into the pulse, in units of the swing: the lowest 1 and the
  // highest 0, with both aggressors at SKEW ps
  function automatic void worst_levels(real tau, real skew, output real one, output real zero);
    real p;
    one = pulse_at(0, tau);
    zero = 0;
    for (int i = -TAPS; i <= TAPS; i++) begin
      if (i != 0) begin
        p = pulse_at(0, tau + i * UI);
        if (p < 0) one += p;
        else zero += p;
      end
      p = 2 * pulse_at(1, tau - skew + i * UI);
      if (p < 0) one += p;
      else zero += p;
    end
  endfunction

  function automatic real eye_opening(int i, real one_threshold, real zero_threshold);
    real above, below;
    above = worst_one[i] - one_threshold;
    below = zero_threshold - worst_zero[i];
    return above < below ? above : below;
  endfunction

  // Edges (ps into the pulse) of the peak-distortion eye around PHASE, for thresholds in
  // units of the swing above the low level. A phase outside the eye gets the edges of the
  // nearest eye within a UI, and a closed eye gets left > right.
  function automatic void eye_edges(real phase, real one_threshold, real zero_threshold,
                                    output real left, output real right);
    int centre, low, high;
    real step, best, m;
    step = UI / EYE_STEPS;
    centre = int'($floor(phase / step + 0.5));
    centre = centre < 0 ? 0 : (centre > EYE_POINTS - 1 ? EYE_POINTS - 1 : centre);
    if (eye_opening(centre, one_threshold, zero_threshold) <= 0) begin
      best = eye_opening(centre, one_threshold, zero_threshold);
      low = centre;
      for (int i = centre - EYE_STEPS; i <= centre + EYE_STEPS; i++) begin
        if (i < 0 || i >= EYE_POINTS) continue;
        m = eye_opening(i, one_threshold, zero_threshold);
        if (m > best) begin
          best = m;
          low = i;
        end
      end
      if (best <= 0) begin
        left = phase + UI;
        right = phase - UI;
        return;
      end
      centre = low;
    end
    low = centre;
    while (low > 0 && eye_opening(low - 1, one_threshold, zero_threshold) > 0) low--;
    high = centre;
    while (high < EYE_POINTS - 1 && eye_opening(high + 1, one_threshold, zero_threshold) > 0) high++;
    left = low * step;
    right = high * step;
    if (low > 0) begin
      m = eye_opening(low, one_threshold, zero_threshold);
      left -= step * m / (m - eye_opening(low - 1, one_threshold, zero_threshold));
    end
    if (high < EYE_POINTS - 1) begin
      m = eye_opening(high, one_threshold, zero_threshold);
      right += step * m / (m - eye_opening(high + 1, one_threshold, zero_threshold));
    end
  endfunction

  // noise source: xorshift64* and Box-Muller

  function automatic longint unsigned next_state(longint unsigned state);
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return state;
  endfunction

  function automatic real unit_interval(longint unsigned state);
    longint unsigned scrambled;
    scrambled = state * 64'd2685821657736338717;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal_radius(longint unsigned state);
    return $sqrt(-2.0 * $ln(unit_interval(state)));
  endfunction

  function automatic real normal_angle(longint unsigned state);
    return 6.283185307179586 * unit_interval(state);
  endfunction

endpackage
