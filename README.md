# sastune

sastune is a 16 Gb/s single-ended die-to-die data slice for chiplets on a silicon interposer, on
the ASAP7 FinFET PDK at 0.7 V. The transmitter is an all-digital voltage-mode driver with merged
termination: binary-weighted pull-up and pull-down legs, each a FinFET in series with a resistor,
set to 50 Ω by a replica of the legs at a calibration pad, in the manner of the self-calibrated
SATA driver of Wang, Lu and Su ("A Self-Calibrate All-Digital 3Gbps SATA Driver Design", sections
II and III). New codes reach the legs through a code register at each driver, so all six bits
change together. The clock is forwarded at half rate (8 GHz), and the receiver samples with two
StrongARM latches on opposite clock edges. Its clock delay is a line of CML stages whose delay is
set by the kit's resistors and switched capacitors, so that a supply step moves the sampling
point little, and a third StrongARM on its own delay line serves as the eye monitor that tracks
the slow drift. It is a pre-layout design on predictive models.

In the RX clock path the received clock passes the self-biased receiver `rx_clkrx`, the CML line
`rx_delay` and the buffer `rx_clkbuf`, and then one clock gate (`rx_clkgate`, a NAND and an 8-fin
driver) in front of every sampler. The monitor's gate carries its once-a-word enable, and the gates
of the data, dummy and retiming samplers are its twins with the enable tied high, so the monitor
samples at the CK instant at equal settings. Because a long DC-coupled CML chain turns the offsets
of its pairs into a growing duty error, the line is AC coupled ahead of every fourth stage; with
one coupler every eighth stage one mismatch draw stopped the clock at ss at the heaviest settings.
The two single-ended halves of `rx_clkbuf` each start from an AC-coupled inverter held at its own
trip point. The trip offset of that inverter moves CKB against CK + 1 UI, so it has 4 fins (1 fin
left CKB 5 ps late at ss under one draw). Under mismatch the line's output still carries a duty
error, and about half of it reaches the CK to CKB spacing, which is open (see `doc/failures.md`).

```
 TX die                                                               RX die
 d[7:0] @2 GHz                                                         q[7:0] @2 GHz
   |                                                                     ^
 ser_mux2 8:4 (2 GHz) -> ser_mux2 4:2 (4 GHz) -> tx_mux2 (8 GHz)       rx_demux2 4:8 (2 GHz)
   -> tx_predrv + tx_leg_pu/pd (tx_driver) == pad == chan_long == pad    rx_demux2 2:4 (4 GHz)
      ^ tx_code_reg (code_ld)        (two aggressors)   |  rx_term <- tx_code_reg (term_ld)
                                                        +-> rx_sampler x2 (CK, CKB), rx_vref
                                                        +-> rx_sampler (eye monitor, mon_q)
 ck8 -> tx_clkbuf -> div2 x4 (4, 2, 1, 0.5 GHz)                          ^
   \-> tx_mux2 (1/0) -> tx_driver == pad == chan_long == pad -> rx_clkrx -> rx_delay -> rx_clkbuf
                                                                   |  (CML, dly[126:0]) -> div2 x4
                                                                   \-> rx_delay (mon_dly[126:0])
                                                                        -> rx_clkbuf -> rx_clkgate (enable)
 replica tx_driver == cal pad -- 50 Ω to VDD/2
 cal_ladder (1/4, 3/4 VDD) -> cal_cmp (lo), cal_cmp_p (hi) -> codes for driver, clock driver, rx_term
```

## Results

Every figure below comes from the schematic (xschem leaves and hand-written SPICE, simulated in
ngspice 45 with the kit's BSIM-CMG models), with no layout. The lane has every block of its data
path as transistors; only the bench's clock source, PRBS sources, aggressor drivers, terminations
of the bench and the sources that stand for the logic are outside the IP. Corners are tt
(0.7 V, 25 °C), ss (0.665 V, 100 °C, R and C +20%) and ff (0.735 V, 0 °C, R and C −20%).

The lane deck holds both dies as the product netlists give them, with two exceptions that cost
CPU time and move no figure. The eight code registers (`tx_code_reg`, four in each die) load
their codes once and then hold still, so in the lane each keeps only its output buffers, fed by
its code inputs, as a lane-only subckt in the run folder. The update bench verifies the register
itself. The word flip-flops around the IP stand for the logic: on the TX side each word line is a
PWL into a kit inverter, switched as the kit flip-flop would launch it from the TX `ck2` (its
clock-to-output delay is measured at the corner in the short TX timing run), and on the RX side
each `q` output carries the flip-flop's D-pin capacitance from the kit's Liberty, while the
bench takes the words from the waveform at the RX `ck2` edges and checks that `q` holds still
over the flip-flop's setup and hold window.

The block and calibration figures were printed by `signoff run signoff/sastune.toml` in
`.ci/run` on a clean clone with an empty HOME (commit fafa030, the blocks as they stand), which
ended SIGNOFF OPEN in 36 minutes. The model, logic and lane figures further down come from the
same command on a clean clone of commit 8c8a01c, which ended SIGNOFF OPEN after 104 minutes
(the spec check 75 minutes and the faults check 26, with another job's simulations sharing the
machine), every failing item on `signoff/pending`.
All figures come from the schematic netlists. Figures in bold miss their limit and stand in
`signoff/pending`. The delay rows come instead from `signoff sim signoff/sastune.toml delay --corner C` on the
clock path of this revision: tt and ss on 23237bd, and ff from the runs of the ff bench
of 23237bd with the walk into the heaviest settings and the four extra draws made again with the
bench's own functions at 26714c1, after that run aborted at a 2 ps step, so ff has no CPU figure.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| long trace loss at 8 GHz, pads excluded (dB) | 3.100 | 3.100 | 3.100 | 3.0 to 3.3 | channel |
| far-end crosstalk of each aggressor at 8 GHz (dB) | −27.55 | −27.55 | −27.55 | −28 to −27 | channel |
| short trace loss at 8 GHz, pads excluded (dB) | 1.100 | 1.100 | 1.100 | 1.0 to 1.2 | channel |
| transient pulse against the FFT of the ac response (%) | 0.41 | 0.41 | 0.41 | at most 5 | channel |
| main-cursor share p0/H0 through pads, trace and termination | 0.956 | 0.951 | 0.960 | | channel |
| delay range of the CML line (UI) | 3.28 | 4.60 | **1.99** | at least 1, and 2 at ff | delay |
| largest and smallest delay step (UI) | 0.030, 0.011 | 0.046, 0.010 | 0.019, 0.006 | at most 0.0625, at least 0 | delay |
| pad to CK delay at setting 0, CMOS part of it (ps) | 320, 28 | 397, 38 | 258, 21 | | delay |
| 5% supply step at the middle setting (UI) | 0.059 | 0.101 | 0.027 | at most 0.12 | delay |
| 0 to 100 °C at the middle setting (UI) | 0.33 | 0.43 | 0.23 | tracked by the eye monitor | delay |
| largest CK period error on a one-step code change (UI) | 0.032 | 0.054 | 0.020 | at most 0.0625 | delay |
| current of one CML line (mA) | 2.44 | 1.91 | 3.23 | | delay |
| settings at which CK misses an edge under the lane's draw | 0 | 0 | 0 | 0 | delay |
| monitor's sampler clock minus CK at equal settings (ps) | 0.47 | 0.62 | 0.38 | at most 1.5 | delay |
| CKB minus CK minus 1 UI at the sampler pins, worst of five draws (ps) | **5.85** | **6.88** | **4.90** | at most 2.5 | delay |
| CPU seconds of the delay bench | 2052 | 1849 | | at most 1500 (budget) | delay |
| UI asymmetry of the forwarded clock (ps) | 0.48 | 0.56 | 0.57 | at most 2 | txclock |
| pre-driver overlap, worst segment and edge (ps) | −2.11 | −1.43 | −1.13 | at most 0 | txclock |
| pad delay, rising/falling (ps) | 52.0/51.9 | 68.8/68.6 | 42.1/41.8 | | txclock |
| far-end glitch of a 31/32 code step in the idle word (mV) | 6.92 | 3.38 | 10.96 | at most 15 | update |
| spread of the pull-down leg gates after that step (ps) | 3.93 | 4.44 | 4.56 | at most 5 | update |
| comparator offset sigma, 3/4 and 1/4 VDD, 10 seeds (mV) | 1.51, 1.73 | 1.82, 1.72 | 1.46, 1.72 | at most 2.6 | cal_offset |

Calibration with mismatch, 10 seeds at each corner and both temperature ends (the same CI run):

| Calibration figure, 10 seeds | ss, 0/100 °C | tt, 0/100 °C | ff, 0/100 °C | Limit |
|---|---|---|---|---|
| pull-up (Ω) | 49.56 to 50.90 / 48.66 to 51.10 | 49.33 to 50.93 / 48.63 to 51.66 | 50.21 to 52.34 / 50.20 to 52.25 | 42.5 to 57.5 |
| pull-down (Ω) | 49.00 to 50.32 / 48.34 to 50.83 | 49.41 to 51.03 / 48.14 to 51.16 | 49.02 to 51.00 / 48.84 to 50.75 | 42.5 to 57.5 |
| midpoint (mV) | −1.55 to 0.63 / −2.28 to 0.85 | −1.32 to 0.12 / −3.09 to 0.96 | −3.01 to 0.72 / −3.10 to 0.51 | within ±25 |
| termination (Ω) | 49.89 to 50.98 / 48.50 to 51.37 | 48.64 to 50.28 / 48.21 to 51.02 | 47.92 to 49.69 / 48.22 to 50.01 | 42.5 to 57.5 |
| driver codes PU, PD | 38–39, 38–39 / 40–42, 39–41 | 31–32, 31–32 / 32–34, 32–34 | 24–25, 25–26 / 25–26, 26–27 | |

Lane figures, with mismatch from seed 11, on the codes and delay settings that the logic found
on the model fitted at the same corner, and with both aggressors at the worst skew of the
model's sweep. The tt, ss and ff columns come from the clean-clone CI run above; the ss, 0 °C
column is the earlier lane of `doc/crossed_corners.md`, which chose its delay setting from
clock-path runs before the logic existed. Since that run the lane deck holds the code registers
and word flops as described above, the fit walks the clock path on the lane's own RX die draw,
and the aggressors sit at the worst skew by peak distortion, so the figures of the lane as it
now stands are the ones in `doc/model_fit.md` (section on cost):

| Lane figure | tt | ss | ff | ss, 0 °C (earlier) | Limit |
|---|---|---|---|---|---|
| PRBS7 errors, long channel | 0 | 0 | 0 | 0 | 0 |
| bits compared | 160 | 168 | 160 | 152 | at least 127 |
| eye height at the sampler input (mV) | 242.05 | 220.09 | 256.61 | 197.25 | at least 130 at ss |
| eye width at the sampler input (UI) | 0.902 | 0.860 | 0.911 | 0.883 | at least 0.6 at ss |
| model's eye of the same pattern (mV, UI) | 245.33, 0.954 | 219.75, 0.917 | 259.55, 0.975 | | |
| model against transistors on eye height (%) | 1.35 | 0.16 | 1.15 | | at most 20 |
| energy, TX, RX, clock path and replica (pJ/bit) | 0.952 | 0.824 | 1.123 | 0.796 | at most 1.5 at tt |
| sampling instant from the eye centre, CK and CKB (ps) | 7.0, 14.9 | 12.9, 22.6 | 2.4, 9.7 | −1.0, 6.8 | |
| driver codes PU/PD, delay and monitor settings | 32/32, 55, 38 | 41/40, 33, 20 | 25/25, 86, 58 | 38/38, 12 | |
| aggressor skew (UI) | 0.50 | 0.50 | 0.5625 | | |
| RX clock settled in the lane, and the time allowed for (ns) | 2.66, 4.45 | 4.26, 5.80 | 2.45, 4.00 | 5.05, 5.67 | |
| CPU seconds of the bench, with the block runs and fit of the model | 4025 | 3905 | 4042 | 1924 | |

The trained setting sits late in the transistors' eye: 12.9 ps on CK and 22.6 ps on CKB at ss,
against a half-eye of about 27 ps there. The model centres on its own eye, and its sampling
instant runs later than the transistors' by a few ps (CK) and takes CKB exactly 1 UI after CK,
where the transistor CKB falls about 8 to 10 ps later still. Most of that CKB skew is a duty
error of `rx_delay` under the lane's mismatch draw, described in `doc/failures.md`. No bit failed, but the margin on
the late side at ss is thin, and the project's open row `model_sampling_phase` holds it.

Each sampling instant is taken at its sampler's clock pin inside the RX die (`ck` or `ckb`).
It is the mean phase of that clock's rising crossings through VDD/2 after the clock has
settled, plus the aperture of that die sampler as the fit gives it (`aperture` for CK,
`aperture_ckb` for CKB), and it is measured from the centre of the folded transistor eye. The
`sampling_offset` row holds the worse of CK and CKB within 0.1 UI. The `margin_agreement` row
compares two openings (lowest 1 less highest 0), each the worse of CK and CKB. One is the
folded transistor eye at those instants, the other the model's eye of the same pattern and
aggressors at the instants that the model itself samples at the trained setting, which the
wave testbench prints. The sampling instants in the table above were printed before these
rows, with the one aperture fitted for the model added to both clock crossings.

A `signoff sim` run of the lane bench at tt, with the model's one aperture (3.73 ps) standing in
for both die samplers because the fit does not give `aperture_ckb` yet, printed the same
instants as the CI run (7.04 and 14.88 ps on the schematic, 0.238 UI) and missed both rows:

| Figure, tt | Transistors (schematic) | Model |
|---|---|---|
| CK and CKB instants from the own eye centre (ps) | 7.04, 14.88 | −0.3, −0.3 |
| eye opening at those instants, CK and CKB (mV) | 234.5, 233.9 | 159.8, 159.8 |
| eye height at the best phase (mV) | 242.05 | 245.33 |
| `margin_error_pct` | 31.68 | |

With both aggressors at 0.5 UI, each folded eye is open 160 to 170 mV at its centre and about
240 mV 0.19 UI later, so the 7 ps by which the model samples earlier than the die costs the
model a third of its margin. The bench took 3,420 CPU seconds with its block runs one at a time.

The lane bench wrote the eye plots `doc/lane_eye_ss.png` in the CI run at ss,
`doc/lane_eye_ss_cold.png` at ss, 0 °C and `doc/lane_eye_ff_hot.png` at ff, 100 °C and 0.665 V
in the `signoff sim` runs of `doc/crossed_corners.md`. `benches/plot_channel.py` wrote
`doc/channel_loss.png` from the channel bench's ac run. The verdict of a whole run is SIGNOFF
OPEN at best while rows stand in `signoff/pending`.

The logic on the lane model, with the model fitted at each corner from transistor runs of the
blocks by the same CI run (`model` bench). Every rate here is an estimate from the model, with
1.0 mV rms Gaussian noise at the sampler input and 0.5 ps rms random jitter; the drift run steps
the supply down 5% at 100 µs and ramps the temperature from 0 to 100 °C over 500 µs, with
calibration, background update and the eye monitor's tracking running and PRBS7 on 16 lanes:

| Model figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| calibration from reset (word clocks) | 64 | 64 | 64 | at most 256 |
| lowest and highest driver impedance in the drift run (Ω) | 48.90, 51.13 | 48.94, 50.22 | 49.11, 51.99 | 42.5 to 57.5 |
| recovery after the supply step (µs) | 0 | 0 | 0 | at most 64 |
| errors in the drift run, bits checked over 16 lanes | 0 in 1.248e8 | 0 in 1.267e8 | 0 in 1.233e8 | 0 in at least 8e6 |
| smallest phase margin (UI) and voltage margin (mV) in the drift run | 0.414, 58.2 | 0.372, 50.8 | 0.430, 62.3 | |
| code changes of the update, and those outside an idle word | 3, 0 | 4, 0 | 3, 0 | |
| trained eye and delay setting after training at the corner | 38 to 72, 55 | 22 to 44, 33 | 59 to 113, 86 | |
| fitted sampler aperture (ps), sampler offset sigma (mV) | 3.73, 7.34 | 4.67, 7.55 | 2.90, 7.28 | |
| worst aggressor skew of the model's sweep (UI) | 0.50 | 0.50 | 0.5625 | |
| CPU seconds of the bench, of which the drift run | 2226, 56 | 2022, 58 | 2208, 56 | |

The logic's self-checking bench around the model (`logic` bench, the hand-written parameter set
`tests/cases/model_nominal.params` and a copy with unequal legs) ran 11 cases with no failure in
the same CI run, and the reset test in Icarus counted no unknown output. The cases are listed in
`doc/design_review.rst` against the findings they cover. `doc/training_tt.png` is the training
trace of the model bench at tt (model errors against the delay setting on the trainer's walk up,
with the trained eye and setting), and `doc/drift_tt.png` the drift run at tt, both from the same
CI run.

A short transistor run proves no low error rate: the lane compares the bits shown, and ngspice's
devices are silent in transient, so no noise is simulated.

## What is not built yet, and what is open

The short-channel lane, the logic's OpenROAD flow and the datasheet are not built yet. The
wire-load rerun (`doc/wireloads.md`) is built and has run as a whole at tt and ss; with the wires
of the driver, its pre-drivers, the final mux and the code registers doubled, the pull-down leg
gates spread beyond the 5 ps of their row at every corner. Each of their rows stands in
`signoff/pending` with its reason. The circuit fault that moves a row of the model
(`tests/faults/ladder_top_resistor.patch`, the calibration ladder's top resistor at 1.2k) stands
in the faults check against drift_impedance_high. In the CI run above the patched copy's model
bench gave a highest drift-run impedance of 68.57 to 70.25 Ω over the three corners, against
57.5, and the logic and channel faults failed logic_failures and channel_loss_long.

The logic (`rtl/README.md`, `doc/logic_rx.md`) closes its loops on the lane model
(`model/README.md`), whose parameters the model bench fits at each corner from transistor runs of
the blocks (`doc/model_fit.md`). The lane on transistors runs on the driver and termination
codes, the delay setting and the monitor setting that the logic found on that model, and the
cal, update and txclock benches take their codes from the RTL calibration sequencer, whose every
trial is decided by a transistor run of the replica. Rates from the model are estimates under its
stated noise (1.0 mV rms at the sampler input) and random jitter (0.5 ps rms).

The clock path meets its rows at the three corners, but the line's range at ff clears its 2 UI
by only 0.024 UI, and whether the clock passes the heaviest settings at ss with the lane's own
mismatch draw has not been run (one draw in a trial deck passed). `doc/failures.md` records the
five attempts on the line, and `doc/crossed_corners.md` the blocks at the crossings of the
specification's ranges.

## Use

Two commands set up and run the lane and the tests on a machine with the tools below, and the others the drift run, the calibration and the logic:

| command | what it does |
|---|---|
| `make lane` | makes the Python environment, netlists the leaves and runs the lane at typical: the block runs and the fit of the lane model, calibration and training of the logic on the model, then 127 bits of PRBS7 and more on transistors at the codes and delay setting found there, printing errors, eye, energy and the model's eye of the same pattern, and writing `build/lane_eye_tt.png` |
| `make drift` | runs the model bench at typical: the block runs and the fit, calibration from reset and the 500 µs drift run of the logic on the model, and writes `build/drift_tt.png` (impedance, codes and sampling phase through the run) |
| `make test` | makes the Python environment and runs the tests of the measurement code and of the ngspice checks, which run a few small decks through ngspice |
| `make wireloads` | runs the lane and the driver's timing margins at typical with the wire loads of the driver, its pre-drivers, the final mux and the code registers doubled, on the codes found with normal loads (`doc/wireloads.md`) |
| `make cal` | runs the comparator offsets and the calibration with 10 mismatch seeds at one corner and both temperature ends (`CORNER=ss` for another corner) |
| `make logic` | synthesises the logic with Yosys, failing on a latch or an unlisted warning, and runs its reset test in Icarus; the logic's self-checking bench around the model runs as `signoff sim signoff/sastune.toml logic` |

The first of them makes the project's own Python environment in `.venv/` from
`requirements.txt`, which takes about half a minute and needs PyPI. Every Python step of the
Makefile runs in it, and the signoff commands get its `python3` first on `PATH`, because signoff
starts each bench as `python3 benches/NAME.py`. `make clean` removes `build/` and keeps `.venv/`.
On Debian the system Python needs the `python3-venv` package for this. To run a bench by hand
outside make, make the environment and put it first on `PATH`:

```
make venv
PATH=$PWD/.venv/bin:$PATH signoff sim signoff/sastune.toml channel --corner tt -j 1
```

`make netlist` alone netlists every xschem leaf into `build/netlist/`. `make lane CORNER=ss` runs
another corner.

The project needs ngspice 45 (with OSDI), xschem, the ASAP7 PDK under `$PDK_ROOT`, Python 3 with
`venv`, Verilator 5 (the model, logic, lane and calibration benches and their tests compile the
logic and the model with it), Yosys with `read_slang` and Icarus 13 for `make logic`, and `signoff`, the sign-off command, which runs the benches at every corner and holds each
figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off.
While a row stands in `signoff/pending` the verdict is SIGNOFF OPEN at best. CI (`.ci/run`) makes
the same environment (installing `python3-venv` first where it is missing), builds the netlists,
runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. It needs no HOME of its own and reads no standard input.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics and the project's FinFET symbols |
| `spice/` | hand-written levels above the leaves: driver, replica, serialiser, termination, die tops, channels |
| `benches/` | command benches (`channel`, `delay`, `txclock`, `update`, `cal_offset`, `cal`, `model` with the lane as its second mode, `wireloads`, `logic`), the deck writer `spicerun.py`, the measurement module `measure.py`, the model's runner `modelrun.py` and the lane's deck parts `lane.py` |
| `tests/` | tests of the measurement code and the runners, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the review table, design failures, crossed corners, wire loads, notes on the code register, the RX logic and the model fit, and plots |
| `rtl/` | the logic in synthesisable SystemVerilog (`rtl/README.md`) |
| `model/` | the real-number lane model in SystemVerilog (`model/README.md`) |
| `tb/` | SystemVerilog testbenches: the logic on the model (bring-up and drift run), the model's channel, the logic bench's cases, the reset test and the calibration sequencer's step testbench |
| `flow/` | the logic's flow, not built yet |
