# Lane model

`lane_model` is a real-number SystemVerilog model of the 16 data lanes, the forwarded clock
path, the eye monitor and the calibration replica. The logic (`sastune_logic`) closes its
calibration, training, monitor and update loops around it in `tb/lane_tb.sv`, and the lane
bench compares its channel with the transistors through `tb/wave_tb.sv`. The model runs in
Verilator and evaluates each lane only at its sampling instants, so the 500 µs drift run of
16 lanes (about 1.3e8 decisions) takes well under a minute of one core.

Every figure the model prints comes from the model, with its parameters fitted from block
runs of the schematic at the same corner. A rate from the model is an estimate under its
stated noise and jitter (below).

## Files

| File | Contents |
|---|---|
| `lane_model_pkg.sv` | the parameter set, its reader, and the equations below as functions |
| `lane_model.sv` | `lane_model`: serialiser input, driver code register, samplers, demux, eye monitor |
| `lane_replica.sv` | `lane_replica`: replica legs at the calibration pad and both comparators |

`benches/modelrun.py` builds the testbenches with Verilator from the repository's sources on
every call and parses what they print.

## Driver, termination and replica

Each leg array is a conductance, bilinear in supply and temperature between the four fitted
conditions (clamped outside them):

    G(code) = g0 + sum over set bits b of g_b

The conditions are (vdd, 0 °C), (vdd, 100 °C), (0.95 vdd, 0 °C) and (0.95 vdd, 100 °C), where
vdd is the corner supply. The driver's impedance is 1/G. The RX termination has a PU and a PD
array, each `term_ratio` times the driver's conductance at the termination code, and is open
while `term_en` is low. The far-end levels follow from the resistor divider:

    Vhigh = vdd (G_pu + G_tpu) / (G_pu + G_tpu + G_tpd)
    Vlow  = vdd G_tpu / (G_pd + G_tpu + G_tpd)

The replica drives the calibration pad against the precision 50 Ω to mid-rail. With
R = 1/G_pu(rep_pu) when `rep_dir` is 1, or R = 1/G_pd(rep_pd) when it is 0:

    pad = vdd/2 ± (vdd/2) 50 / (R + 50)
    cmp_hi = pad > 3/4 vdd + cmp_hi_offset[0]
    cmp_lo = pad > 1/4 vdd + cmp_lo_offset[0]

Both comparators decide at every `tx_ck500` rising edge on the codes present before it.

New driver codes are taken at the `tx_ck2` edge at which `code_ld` is high. They apply to the
byte at the pad at that edge, the one launched `SER_LATENCY` byte clocks earlier (the constant
comes from the logic's package), and to every byte after it. A change counts as landing in
the idle word when that byte and the next one are zero on every lane. The model starts with
both driver codes and both termination codes at 32.

## Channel and samplers

A byte is launched on `tx_d` at one `tx_ck2` edge and taken by the model at the next. Bit n of
a lane has its launch reference, the 50% crossing at the TX pad, at

    t_n = (tx_ck2 edge that launched its byte) + SER_LATENCY x 500 ps + (n mod 8) UI

The sampler input is the pulse sum of the lane's own bits plus the far-end crosstalk of lanes
i−1 and i+1 (wrapping at 16), launched `xtalk_skew` after the victim:

    v(t) = Vlow + (Vhigh − Vlow) [ sum_n b_n p(t − t_n) + sum_n (a_n + c_n) f(t − t_n − xtalk_skew) ]

where p and f are `pulse_victim` and `pulse_fext`, linear between their UI/16 samples and zero
outside their 16 UI. CK samples the even bits and CKB the odd ones. Sample k is taken at

    t_k + clock_phase + D(setting, vdd, temp) + aperture + phase_offset_ui UI + jitter          (k even, CK)
    t_k + clock_phase + D(setting, vdd, temp) + ckb_skew[setting] + aperture_ckb
        + phase_offset_ui UI + jitter                                                         (k odd, CKB)
    D = delay[setting] + shift(setting)

where the shift is the bilinear `delay_cond` at the present supply and temperature less the
same at the corner, interpolated linearly across `delay_settings`. CKB's instant thus sits 1 UI
plus `ckb_skew` after CK's crossing, each sampler with its own aperture. The phase splits into whole
UIs and a remainder, and the remainder picks one tap weight per UI from the two neighbouring
pulse samples, so a sample costs 16 taps for the victim and 16 for the crosstalk. The bit a
sample decides is the one at the largest tap. The decision is

    v + noise − vdd/2 − sampler_offset[lane mod 10] > 0

A delay setting, and a termination code, take effect for the samples whose instant falls
after the RX clock edge at which the model saw them change.

The demux delivers the eight decisions of byte m on `rx_q` just after an `rx_ck2` rising
edge, `FRONT_LATENCY` edges (3, from the logic's package) after the last `rx_ck2` edge at or
before the byte's first sample at delay setting 0. The logic places the termination load with
the same constant. The byte's last sample at the longest delay must come before its delivery, so
the model stops with `$fatal` at time 0 when the parameter file's delay range leaves less than
2 UI for a phase offset, and during the run if a sample would fall after its delivery. With the
testbenches' clocks (RX 180 ps behind TX) a byte leaves 2.18 ns after it was taken from `tx_d` on
the hand-written test parameters and on the fitted tt, ss and ff sets, whose first samples at
setting 0 all fall between 180 and 680 ps after the launch reference.

## RX clocks

The testbench gives the model the divided RX clocks as they would run (`fwd_ck2`, `fwd_ck500`),
and the model passes them on as `rx_ck2` and `rx_ck500` while the setting on `dly` is below
`stop_setting`. The setting is looked at on the falling edges of `fwd_ck2` while `fwd_ck500` is
low, so a word clock edge always falls on a byte clock edge and no pulse is cut. At and above
`stop_setting` both clocks stop, and with them the logic's RX half, the samplers, the demux and
the monitor. The lines are the logic's, so an RX reset that clears them starts the clocks again.
The bytes that fell due while the clocks stood still are never sampled and never counted.

## Eye monitor

At each `rx_ck500` rising edge the model decides lane 0's bit 0 of the byte it delivered on
`rx_q` at that edge again, on CK only, as the RX die's monitor sampler does. The instant is

    t_k + clock_phase + D_mon(mon setting, vdd, temp) + aperture_mon + phase_offset_ui UI + jitter
    D_mon = mon_delay[mon setting] + shift(mon setting)

The monitor has its own jitter and noise draws and the offset `sampler_offset[6]`, and sets
`mon_q` 1 ps after the edge, so the logic captures it with `rx_q` at the next `rx_ck2` edge. At and above `stop_setting` on `mon_dly` the monitor gets no
clock and `mon_q` holds.

The die has no CKB-phase monitor sampler, so the model has none either, and `ckb_skew` and
`aperture_ckb` act on the data samplers' odd bits only. A monitor that compared both samplers in
turn would need such a sampler in the die first.

## Noise and jitter

| Constant | Value |
|---|---|
| sampler input noise, Gaussian, each decision | 1.0 mV rms |
| random jitter, Gaussian, each sampling instant | 0.5 ps rms |
| seed of the generator (xorshift64* with Box-Muller) | 625341585 |

The jitter draw of a sampling instant is shared by the 16 lanes, which share the forwarded
clock, and the monitor draws its own. The testbench prints both constants.

## Observation outputs and counters

`phase_ui` is the data samplers' phase without jitter, in UI after the launch reference of the
bit they decide. `eye_left_ui` and `eye_right_ui` are the edges of the peak-distortion eye
around it on the same axis, for the lane with the highest and the lowest offset together, with
both aggressors at `xtalk_skew`. The phase margin is the smaller of phase − left and
right − phase. These three are updated once a word.

A bit belongs to an idle word only if the three bytes after its own are known, so the counters
take a delivered byte once those have been taken from `tx_d`, a few byte clocks after it leaves.

`min_margin_mv` is the smallest signed distance from the sampler threshold seen in the last
word, without noise (positive on the correct side of the threshold). The counters count every
decision outside an idle word (four zero bytes on every lane) from time 0. `lane_tb` takes
them at the end of training and subtracts.

## Ports

| Port | Dir | Type | Meaning |
|---|---|---|---|
| `tx_ck2`, `tx_ck500` | in | logic | TX clocks; `tx_ck500` is the comparators' `cal_ck` |
| `fwd_ck2`, `fwd_ck500` | in | logic | RX byte and word clocks as the dividers would give them |
| `rx_ck2`, `rx_ck500` | out | logic | the same, stopped while the setting is at or above `stop_setting` |
| `tx_d` | in | [127:0] | bytes of the 16 lanes, taken at each `tx_ck2` rising edge, bit 0 first |
| `pu_code`, `pd_code`, `code_ld` | in | [5:0], [5:0], logic | driver codes, loaded at a `tx_ck2` edge with `code_ld` high |
| `rep_pu`, `rep_pd`, `rep_dir` | in | [5:0], [5:0], logic | replica codes; `rep_dir` 1 drives the pad high |
| `term_en`, `term_pu`, `term_pd`, `term_ld` | in | logic, [5:0], [5:0], logic | RX termination, codes loaded at an `rx_ck2` edge with `term_ld` high |
| `dly`, `mon_dly` | in | [126:0] | thermometer lines, setting = number of ones |
| `vdd`, `temp` | in | real | supply (V) and temperature (°C) now |
| `phase_offset_ui` | in | real | extra sampling phase for test cases, on data and monitor samplers, 0 normally |
| `rx_q` | out | [127:0] | decisions, changed just after `rx_ck2` rising edges |
| `mon_q` | out | logic | monitor decision, changed just after `rx_ck500` rising edges |
| `cmp_hi`, `cmp_lo` | out | logic | comparator decisions at each `tx_ck500` rising edge |
| `pu_ohm`, `pd_ohm` | out | real | driver impedance now |
| `phase_ui`, `eye_left_ui`, `eye_right_ui` | out | real | sampling phase and peak-distortion eye edges (UI) |
| `min_margin_mv` | out | real | smallest signed margin of the last word (mV) |
| `code_change_in_idle` | out | logic | every driver code change so far landed in an idle word |
| `code_changes`, `code_changes_idle` | out | [63:0] | driver code changes, and those in an idle word |
| `checked_bits`, `bit_errors` | out | [63:0] | decisions compared with the bit sent, and the wrong ones |

Plusargs read by the model: `+params=FILE` (required), and `+sample_log=FILE` with
`+sample_count=N` (4096 by default) for a log of the first samples (index, lane, phase in s,
sampler input in V, decided bit index).

## Parameter file

The fit writes it and the model reads it at time 0. It is plain text, one record a line,
`name count v0 v1 ...` in SI units, with `#` comment lines. The model stops with `$fatal` on a
missing file, a record out of order, a wrong count, a short record, a record after the last
one, a UI other than 62.5 ps, or a delay table whose settings do not run from 0 to 127.

| Record | Count | Meaning |
|---|---|---|
| `corner_vdd`, `corner_temp`, `ui` | 1 each | corner supply (V) and temperature (°C), 62.5e-12 |
| `pu_g`, `pd_g` | 28 each | g0 and the six bit conductances (S) at each of the 4 conditions, condition-major |
| `term_ratio` | 1 | termination leg array over the driver's at the same code |
| `pulse_victim`, `pulse_fext` | 256 each | far-end pulse and crosstalk over the DC swing, every UI/16 from the launch reference |
| `cal_swing` | 1 | DC swing of the transistor driver at the calibrated codes (V), printed by `wave_tb` beside the model's own |
| `clock_phase` | 1 | forwarded clock's rising crossing at `rxc_pad` after an even bit's launch reference (s) |
| `aperture`, `aperture_ckb`, `aperture_mon` | 1 each | effective instant after its clock crossing of the CK sampler, the CKB sampler and the monitor (s) |
| `delay` | 128 | pad to CK delay at every setting at the corner (s) |
| `ckb_skew` | 128 | CKB's crossing at its sampler less CK's, less 1 UI, at every setting (s) |
| `mon_delay` | 128 | pad to the monitor's sampler clock at every monitor setting, on the same reference as `delay` (s) |
| `delay_settings`, `delay_cond` | 5, 20 | settings of the condition table, and the delay there at the 4 conditions (s) |
| `sampler_offset`, `cmp_hi_offset`, `cmp_lo_offset` | 10 each | offsets over mismatch seeds (V), positive when more input is needed to read 1 |
| `xtalk_skew` | 1 | aggressor phase after the victim (s) |
| `series_ohm` | 1 | trace DC resistance between driver and termination (Ω) |
| `stop_setting` | 1 | the RX clock stops at this setting and above; 128 when it runs at every setting |

The records come in the order of this table, with `aperture_ckb` and `aperture_mon` right after
`aperture`, `ckb_skew` and `mon_delay` right after `delay`, and `stop_setting` last.

`tests/cases/model_nominal.params` is a hand-written input for the tests, with analytic pulse
shapes and typical-looking values, not a fit: CKB 0.2 to 0.6 ps more than 1 UI after CK, the
monitor's line 0.8 ps behind the data line, and a clock that runs at every setting.
`model_legs.params` has other legs, `model_clock_stop.params` those legs with the clock stopping at
setting 50, and `model_monitor_offset.params` the monitor's line 10 ps behind the data line with a
0 to 100 °C drift of 0.43 UI at setting 64.

## Testbenches

`tb/lane_tb.sv` runs `sastune_logic` with the model. Its clocks follow the logic's timing
(word clock 2 ns, byte clock 500 ps, RX 180 ps behind TX), and reset is released at 20.1 ns.
`+words=N` sets the run length in word clocks after reset. `+train` writes `train_start` once
`cal_done` is high. `+drift` runs 500 µs with training, the supply stepping to 0.95 of the
corner's at 100 µs and the temperature ramping from 0 to 100 °C over the run. `+trace=FILE`
writes time, PU and PD impedance, codes, `dly_code`, `mon_code`, phase, supply and temperature
every 2 µs. Among its figures:

| Figure | Meaning |
|---|---|
| `cal_word_clocks` | word clocks from reset release to the first one with `cal_done` high |
| `lane_bits`, `lane_errors` | decisions compared by the model after training, and wrong ones |
| `checker_errors` | ERR_COUNT, cleared at the end of training |
| `drift_min_ohm`, `drift_max_ohm` | lowest and highest of PU and PD impedance after `cal_done`, outside 100 to 164 µs |
| `drift_recovery_us` | from the supply step to the end of the last word with either impedance outside 42.5 to 57.5 Ω, 0 if none |
| `drift_errors`, `drift_bits` | as `lane_errors` and `lane_bits` in the drift run |
| `phase_margin_ui`, `voltage_margin_mv` | smallest phase margin and signed voltage margin after training |
| `code_changes`, `code_changes_outside_idle` | driver code changes through the run, and those outside an idle word |
| `update_changes`, `update_changes_outside_idle` | the same from four words after `cal_done`, leaving out the calibration's own load |

The run does not print `cal_word_clocks` when calibration never finishes, nor the counts and
margins when training never finishes, so the run helpers report them as missing.

`tb/wave_tb.sv` uses the model's channel and replica alone at the corner. `+sweep` prints the
peak-distortion eye height at the sampling phase against the skew of both aggressors over
1 UI in 1/16 UI steps, and the worst skew. The phase is the model's own at `+dly=N`, or the
middle of the eye without aggressors. With `+dly=N` it also prints `sample_ck_s` and
`sample_ckb_s`, the times at which the model samples bit 0 (CK) and bit 1 (CKB) in the
waveform's own time, in which bit 0 leaves at 0. `+pattern=FILE +out=FILE` writes the victim's sampler
input every UI/16 for given victim and aggressor bits (the format is in
`modelrun.write_pattern`). `+replica` prints both comparators' decisions at every replica code.
The driver and termination codes are those nearest 50 Ω on the model's legs unless
`+pu_code`, `+pd_code`, `+term_pu` and `+term_pd` are given.

## What the model leaves out

- The legs are linear conductances at the calibration operating point, so the levels ignore
  the transistors' nonlinearity across the swing.
- The pulse is the transistor driver's at the calibrated codes, scaled by the swing, so edge
  rates do not change with codes, supply or temperature.
- Duty-cycle error of the forwarded clock and the dividers are not modelled apart from what
  `clock_phase`, the delay table and `ckb_skew` hold.
- A driver code change is applied at byte granularity, without the register's skew between
  bits, so a change on live bits shows only in `code_change_in_idle` and the counters.
- The comparators have no noise, hysteresis or metastability, and decide on settled pads.
- The short channel and the unterminated receiver are not modelled; with `term_en` low the
  levels go to the rails but the pulse stays the long channel's.
- Noise and jitter are the stated Gaussian constants, not fitted.
