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
driver) in front of every sampler. The thermometer lines `dly[126:0]` and `mon_dly[126:0]` drive the
gates of the load switches in their `rx_delay` directly, so a line's high level sets its switch's
on-resistance, and the delay table's supply-step figure holds only with the logic that drives `dly`
and `mon_dly` on the RX die's own supply. The monitor's gate carries its once-a-word enable, and the
gates of the data, dummy and retiming samplers are its twins with the enable tied high, so the
monitor samples at the CK instant at equal settings. Because a long DC-coupled CML chain turns the
offsets of its pairs into a growing duty error, the line is AC coupled ahead of every fourth stage;
with one coupler every eighth stage one mismatch draw stopped the clock at ss at the heaviest
settings. Under mismatch the line's output carries a duty error of its own. The two single-ended
halves of `rx_clkbuf` each start from an AC-coupled inverter whose input is biased, through two RC
sections, from the squared output of its own side, so each side's duty stays near the inverter's
trip point over vdd whatever the shape of the line's output. A shunt capacitor at each input keeps
the signal there small, which keeps the residue small, and the first inverters have 16 fins because
their trip offsets now reach the duty in full. A resistor and capacitor in series across each first
inverter hold its input against the dip of the line's output at a code edge in the last stage (see
`doc/failures.md`).

```
 TX die                                                               RX die
 d[7:0] @2 GHz                                                         q[7:0] @2 GHz
   |                                                                     ^
 ser_mux2 8:4 (2 GHz) -> ser_mux2 4:2 (4 GHz) -> tx_mux2 (8 GHz)       rx_demux2 4:8 (2 GHz)
   -> tx_predrv + tx_leg_pu/pd (tx_driver) == pad == chan_long == pad    rx_demux2 2:4 (4 GHz)
      ^ tx_code_reg (code_ld)        (two aggressors)   |  rx_term <- rx_code_reg (term_ld)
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
ngspice 45 with the kit's BSIM-CMG models), with no layout, or from the lane model where it says
so. The lane has every block of its data path as transistors; only the bench's clock source, PRBS
sources, aggressor drivers, terminations of the bench and the sources that stand for the logic
are outside the IP. Corners are tt (0.7 V, 25 °C), ss (0.665 V, 100 °C, R and C +20%) and ff
(0.735 V, 0 °C, R and C −20%). Mismatch is drawn from a seed and each device's instance path
below its die, so a block bench and the lane give the same device the same offset.

The lane deck holds both dies as the product netlists give them, with two exceptions that cost
CPU time and move no figure. The eight code registers (four `tx_code_reg` in the TX die, four
`rx_code_reg` in the RX die) load their codes once and then hold still, so in the lane each keeps
only its output buffers, fed by its code inputs, as a lane-only subckt in the run folder. The
update bench verifies the registers themselves. The word flip-flops around the IP stand for the
logic: on the TX side each word line is a PWL into a kit inverter, switched as the kit flip-flop
would launch it from the TX `ck2` (its clock-to-output delay is measured at the corner in the
short TX timing run), and on the RX side each `q` output carries the flip-flop's D-pin
capacitance from the kit's Liberty, while the bench takes the words from the waveform at the RX
`ck2` edges and checks that `q` holds still over the flip-flop's setup and hold window.

The bench's own sources in the lane and in its TX timing run (the 8 GHz clock, reset, the code
load, the calibration clock, the word lines and the aggressors) are B sources on a
piecewise-linear function of time. They give the same value as PWL and PULSE sources at every
time point but set no breakpoints, so ngspice does not cut its step at each of their corners.
At tt that took the lane from 9,786 time points to 6,712. Against the same lane with
breakpoints, the eye came out 1.2 to 3.0 mV lower and the sampling instants 0.13 to 0.43 ps
later over the three corners, largest at ff (`doc/failures.md`, "Cost of the lane and model
benches").

The figures were printed by `signoff run signoff/sastune.toml` in `.ci/run` on a clean clone of
commit 982f279 with an empty HOME, on 8 cores, with the shared documents and their lock beside the
clone so that signoff's lock check ran. The run took 3,383 s of wall time (56 minutes) and 20,988
CPU s on the machine by /proc/stat, and ended SIGNOFF OPEN, with every item that failed on the
pending list. Its spec check passed 54 of 61 in 2,485 s and its faults check passed 3 of 3 in
814 s. Figures in bold miss their limit and stand in `signoff/pending`.

The clean-clone CI run of commit 21818a9 (empty HOME, 8 cores, the shared lock beside the clone),
after the logic's recovery changes and the eye trainer's new centre rule, took 3,046 s of wall
time and 18,429 CPU s and ended SIGNOFF OPEN: spec 55 of 62 in 2,354 s, faults 3 of 3 in 390 s
(the ladder fault now reruns the model bench at tt alone), every failing item on the pending list.
Its lane trained to the same settings (52, 30 and 84) and printed the same lane figures as the run
above, and its logic bench passed 18 cases with no failure (228.5 CPU s).

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| long trace loss at 8 GHz, pads excluded (dB) | 3.1004 | 3.1004 | 3.1004 | 3.0 to 3.3 | channel |
| far-end crosstalk of each aggressor at 8 GHz (dB) | -27.5458 | -27.5458 | -27.5458 | −28 to −27 | channel |
| short trace loss at 8 GHz, pads excluded (dB) | 1.1002 | 1.1002 | 1.1002 | 1.0 to 1.2 | channel |
| transient pulse against the FFT of the ac response (%) | 0.411 | 0.411 | 0.411 | at most 5 | channel |
| delay range of the CML line (UI) | 3.3652 | 4.6919 | 2.0489 | at least 1, and 2 at ff | delay |
| largest and smallest delay step (UI) | 0.0312, 0.0117 | 0.0482, 0.0105 | 0.0192, 0.0062 | at most 0.0625, at least 0 | delay |
| pad to CK delay at setting 0, CMOS part of it (ps) | 323.94, 25.21 | 402.26, 34.77 | 260.78, 19.21 | | delay |
| 5% supply step of the RX die and its delay-code logic, middle setting (UI) | 0.0575 | 0.1017 | 0.0283 | at most 0.12 | delay |
| 0 to 100 °C at the middle setting (UI) | 0.3367 | 0.4322 | 0.2347 | tracked by the eye monitor | delay |
| largest CK period error on a one-step code change (UI) | 0.0344 | 0.0617 | 0.0212 | at most 0.0625 | delay |
| current of one CML line (mA) | 2.441 | 1.910 | 3.229 | | delay |
| settings at which CK misses an edge, lane's draw, held 9 ns | 0 | 0 | 0 | 0 | delay |
| monitor's sampler clock minus CK at equal settings (ps) | 0.50 | 0.61 | 0.39 | at most 1.5 | delay |
| CKB minus CK minus 1 UI at the sampler pins, worst of five draws (ps) | 1.36 | 1.75 | 1.51 | at most 2.5 | delay |
| the same under the lane's draw at setting 127 (ps) | 0.07 | -0.32 | 0.34 | | delay |
| UI asymmetry of the forwarded clock (ps) | 0.30 | 0.90 | 0.97 | at most 2 | txclock |
| pre-driver overlap, worst segment and edge (ps) | -1.95 | -1.22 | -0.77 | at most 0 | txclock |
| far-end glitch of a 31/32 driver code step in the idle word (mV) | 7.902 | 8.746 | 7.635 | at most 15 | update |
| spread of the pull-down leg gates after that step (ps) | 2.926 | 3.623 | 3.002 | at most 5 | update |
| the same for the RX termination's 31/32 steps, glitch (mV) | 10.826 | 12.086 | 14.564 | at most 15 | update |
| the RX termination's leg gate spread (ps) | 3.540 | 4.663 | 2.840 | at most 5 | update |
| comparator offset sigma, 3/4 and 1/4 VDD, 10 seeds (mV) | 1.375, 1.670 | 1.526, 1.819 | 1.395, 1.616 | at most 2.6 | cal_offset |
| CPU seconds of the delay bench | 1149 | 956 | 1162 | 1500 (budget) | delay |

Calibration with mismatch, 10 seeds at each corner and both temperature ends (the same CI run):

| Calibration figure, 10 seeds | ss, 0/100 °C | tt, 0/100 °C | ff, 0/100 °C | Limit |
|---|---|---|---|---|
| pull-up (Ω) | 49.579 to 52.291 / 48.668 to 52.385 | 49.298 to 52.627 / 50.056 to 51.663 | 50.236 to 52.337 / 50.211 to 52.246 | 42.5 to 57.5 |
| pull-down (Ω) | 47.809 to 51.674 / 48.320 to 50.834 | 47.936 to 51.019 / 48.159 to 51.168 | 49.024 to 50.993 / 48.846 to 50.737 | 42.5 to 57.5 |
| midpoint (mV) | -2.613 to 1.691 / -2.287 to 1.806 | -2.725 to 1.494 / -3.074 to 0.953 | -3.016 to 0.682 / -3.102 to 0.474 | within ±25 |
| termination (Ω) | 49.049 to 52.415 / 49.060 to 52.654 | 48.759 to 50.938 / 49.509 to 51.012 | 48.694 to 49.685 / 48.179 to 50.016 | 42.5 to 57.5 |
| CPU seconds of the bench | 201.2 / 201.6 | 203.7 / 220.6 | 214.6 / 225.4 | at most 400 |

Lane figures, with mismatch from seed 11, on the codes and delay settings that the logic found
on the model fitted at the same corner on the RX die's own draw, and with both aggressors at the
worst skew by peak distortion. The sampling instants are the CK and CKB crossings at the
samplers' clock pins plus each sampler's own aperture, measured from the transistor eye's centre,
and the margin is the eye's vertical opening there, against the model's opening at its own
instants:

| Lane figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 errors, long channel | 0 | 0 | 0 | 0 |
| bits compared | 152 | 160 | 152 | at least 127 |
| eye height at the sampler input (mV) | 222.18 | 198.84 | 233.09 | at least 130 at ss |
| eye width at the sampler input (UI) | 0.9195 | 0.8578 | 0.9319 | at least 0.6 at ss |
| model's eye of the same pattern (mV, UI) | 226.43, 0.9549 | 206.62, 0.9152 | 237.91, 0.9714 | |
| model against transistors on eye height (%) | 1.91 | 3.91 | 2.07 | at most 20 |
| sampling instants of CK and CKB from the eye centre (ps) | 1.40, 1.19 | 2.72, 2.41 | 0.97, 1.02 | |
| the worse of the two (UI) | 0.0224 | 0.0435 | 0.0164 | at most 0.1 |
| margin at those instants, transistors and model (mV) | 201.38, 211.54 | 160.86, 175.22 | 216.86, 223.89 | |
| model against transistors on that margin (%) | 5.05 | 8.93 | 3.24 | at most 20 |
| energy, TX, RX, clock path and replica (pJ/bit) | 1.0181 | 0.8717 | 1.2191 | at most 1.5 at tt |
| driver codes PU/PD, delay and monitor settings | 32/32, 52, 32 | 41/40, 30, 15 | 25/25, 84, 53 | |
| aggressor skew (UI) | 0.6875 | 0.6250 | 0.6875 | |
| CPU seconds of the bench, with its fit | 1253 | 1202 | 1351 | 2000 (budget) |

The eyes of the same run are `doc/lane_eye_tt.png`, `doc/lane_eye_ss.png` and
`doc/lane_eye_ff.png` (schematic, the sampler input folded over the lane's compared window).

The same lane with the wires of the driver, its pre-drivers, the final mux and the code
registers doubled, on the codes found with normal loads (`wireloads` bench, `doc/wireloads.md`).
Because the wire load is a capacitance, the driver's DC impedance at those codes cannot move:

| Wire-load figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 errors, bits compared | 0, 152 | 0, 160 | 0, 152 | 0, at least 127 |
| eye height (mV) and width (UI) | 219.77, 0.9076 | 193.48, 0.8322 | 231.03, 0.9241 | 130 and 0.6 at ss |
| lowest and highest driver impedance (Ω) | 49.84, 49.92 | 49.54, 49.84 | 50.23, 50.99 | 42.5 to 57.5 |
| pre-driver overlap (ps) | -2.34 | -0.78 | -0.72 | at most 0 |
| update glitch (mV) | 3.841 | 3.497 | 5.882 | at most 15 |
| pull-down leg gate spread (ps) | 1.876 | 2.021 | 1.802 | at most 5 |
| CPU seconds of the bench, with its fit | 1365 | 1299 | 1456 | 2000 (budget) |

The logic on the lane model, with the model fitted at each corner from transistor runs of the
blocks by the same CI run (`model` bench). Every rate here is an estimate from the model, with
1.0 mV rms Gaussian noise at the sampler input and 0.5 ps rms random jitter; the drift run steps
the supply down 5% at 100 µs and ramps the temperature from 0 to 100 °C over 500 µs, with
calibration, background update and the eye monitor's tracking running and PRBS7 on 16 lanes:

| Model figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| calibration from reset (word clocks) | 64 | 64 | 64 | at most 256 |
| lowest and highest driver impedance in the drift run (Ω) | 50.683, 52.6 | 50.415, 52.207 | 50.98, 53.021 | 42.5 to 57.5 |
| recovery after the supply step (µs) | 0 | 0 | 0 | at most 64 |
| errors in the drift run, bits checked over 16 lanes | 0 in 1.25064e+08 | 0 in 1.25844e+08 | 0 in 1.23621e+08 | 0 in at least 8e6 |
| smallest phase margin (UI) and voltage margin (mV) in the drift run | 0.4112, 73.55 | 0.3641, 61.05 | 0.4148, 83.34 | |
| trained eye and delay setting after training at the corner | 33 to 67, 50 | 16 to 38, 28 | 54 to 107, 80 | |
| worst aggressor skew by peak distortion (UI) | 0.6875 | 0.625 | 0.6875 | |
| CPU seconds of the bench | **1340** | **1090** | **1262** | 1000 (budget) |

The logic's self-checking bench around the model (`logic` bench, hand-written parameter sets in
`tests/cases/`) ran 13 cases in the same CI run, with 0 failures and no listed miss, and
the reset test in Icarus counted 0 unknown outputs. In the two tracking cases, `drift`
(0.43 UI of drift) and `monitor_offset` (the monitor's line 10 ps behind the data line and the
same drift), CK stays within one step of the moving eye centre (0.705 and 0.737 steps at worst, against one, model). The cases are
listed in `doc/design_review.rst` against the findings they cover, and `doc/logic_rx.md` gives
their figures. Since that run the bench has 18 cases. `tracking_stop`, `train_after_fail` and
`request_at_stop` cover a clock stop during tracking and training requests that meet the
watchdog's reset, `monitor_scaling` the scaling of the monitor's offset, and `monitor_clipped` a
monitor edge clipped at code 0 on a cooling ramp, where CK stays within 0.894 steps of the eye's
middle (logic bench at tt on commit 0574ad9, model, all 18 cases passed with no listed miss). `doc/training_tt.png` and `doc/drift_tt.png` are the training trace and the drift
run of an earlier CI run at tt.

A short transistor run proves no low error rate: the lane compares the bits shown, and ngspice's
devices are silent in transient, so no noise is simulated.

## What is not built yet, and what is open

The short-channel lane and the datasheet are not built yet, and each of their rows stands in
`signoff/pending`. The rest of what `signoff/pending` holds is open work on parts that are built:

- The logic's OpenROAD flow (`flow/README.md`, `make flow`) routed `sastune_logic` in its third
  run (commit 2451c53, routed layout, OpenRCX parasitics) with no violation, 20.81 ps of hold
  slack at the slow corner and 3.51 and 7.65 ps of setup and hold slack at the fast one, but
  -115.19 ps of setup slack at the slow corner. The bytes to the serialiser miss because its 8:4
  stage captures on the falling byte clock, half a cycle after the port edge, and the RX byte and
  word clocks miss behind the hold buffers for a 140 ps skew between the two RX trees. The run
  took 70 minutes, 13,357 CPU s and a 13.4 GB peak on 4 cores, more than CI holds for it, so the
  flow bench is not yet in the signoff configuration and all five flow rows stand in the pending
  list with these figures. `doc/flow_layout.png` is the routed layout of that run.
- The layout fault (`tests/faults/flow_layer_adjustment.patch`, the global router's layer
  adjustment raised from 0.25 to 0.75) is built but not yet caught: on a copy holding the routed
  run's build the global router spent 12 rounds dropping clock nets' non-default rules and then
  stopped on an error, which is a crash and not a catch. It is not in the configuration.

- The model bench printed 1,340, 1,090 and 1,262 CPU s at tt, ss and ff in the CI run above,
  against its budget of 1,000, and stays above it after three recorded attempts. The
  condition runs, each held setting started up on its own, and the clock walk are most of it.
  The delay, lane and wire-load benches meet their budgets.

The fit drives its clock path from a 25 ps trapezoid at the pad, while the lane's pad sees the
forwarded clock after the channel. At the same setting the lane's CK trails the model's by 1.4 to
1.9 ps, which the pad's real waveform explains at tt and ss and half of at ff (design failure
notes, section "Lane sampling after the clock-buffer, pre-driver and trainer changes"). No row
misses on it, and the fit does not drive its clock path with that waveform yet.

The logic (`rtl/README.md`, `doc/logic_rx.md`) closes its loops on the lane model
(`model/README.md`), whose parameters the model bench fits at each corner from transistor runs of
the blocks (`doc/model_fit.md`). The lane on transistors runs on the driver and termination
codes, the delay setting and the monitor setting that the logic found on that model, fitted on
the RX die's own mismatch draw, and the cal, update and txclock benches take their codes from the
RTL calibration sequencer, whose every trial is decided by a transistor run. Rates from the model
are estimates under its stated noise (1.0 mV rms at the sampler input) and random jitter (0.5 ps
rms).

Three planted faults stand in the faults check: `tests/faults/channel_section_count.patch`
against channel_loss_long, `tests/faults/trainer_last_setting.patch` (logic) against
logic_unlisted_failures, and `tests/faults/ladder_top_resistor.patch` (the calibration ladder's
top resistor at 1.2k, a circuit fault that moves a row of the model) against
drift_impedance_high_typical, the drift run's highest impedance at tt alone, so that the fault
reruns the model bench at one corner. The logic tests also apply three deliberate test bugs from
`tests/guards/` to copies of the logic, each taking out one recovery guard, and check that its
logic bench case fails there.

## Use

Two commands set up and run the lane and the tests on a machine with the tools below, and the others the drift run, the calibration and the logic:

| command | what it does |
|---|---|
| `make lane` | makes the Python environment, netlists the leaves and runs the lane at typical: the block runs and the fit of the lane model, calibration and training of the logic on the model, then 127 bits of PRBS7 and more on transistors at the codes and delay setting found there, printing errors, eye, energy and the model's eye of the same pattern, and writing `build/lane_eye_tt.png` |
| `make drift` | runs the model bench at typical: the block runs and the fit, calibration from reset and the 500 µs drift run of the logic on the model, and writes `build/drift_tt.png` (impedance, codes and sampling phase through the run) |
| `make test` | makes the Python environment and the leaf netlists and runs the tests of the measurement code and of the ngspice checks, which run a few small decks through ngspice |
| `make wireloads` | runs the lane and the driver's timing margins at typical with the wire loads of the driver, its pre-drivers, the final mux and the code registers doubled, on the codes found with normal loads (`doc/wireloads.md`) |
| `make cal` | runs the comparator offsets and the calibration with 10 mismatch seeds at one corner and both temperature ends (`CORNER=ss` for another corner) |
| `make flow` | runs the logic's stock OpenROAD flow for asap7 (about 70 minutes and 13,400 CPU s on 4 cores, 13.4 GB) and prints its violations, the setup and hold slack at the slow and fast corners with each loaded alone, its cells and cost (`flow/README.md`) |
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
logic and the model with it), Yosys with `read_slang` and Icarus 13 for `make logic`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and KLayout for `make flow`, and `signoff`, the sign-off command, which runs the benches at every corner and holds each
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
| `benches/` | command benches (`channel`, `delay`, `txclock`, `update`, `cal_offset`, `cal`, `model` with the lane as its second mode, `wireloads`, `logic`, and `flow`, which make runs), the deck writer `spicerun.py`, the measurement module `measure.py`, the model's runner `modelrun.py` and the lane's deck parts `lane.py` |
| `tests/` | tests of the measurement code and the runners, their inputs in `tests/cases/`, and planted faults in `tests/faults/` and `tests/guards/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the review table, design failures, crossed corners, wire loads, notes on the code register, the RX logic and the model fit, and plots |
| `rtl/` | the logic in synthesisable SystemVerilog (`rtl/README.md`) |
| `model/` | the real-number lane model in SystemVerilog (`model/README.md`) |
| `tb/` | SystemVerilog testbenches: the logic on the model (bring-up and drift run), the model's channel, the logic bench's cases, the reset test and the calibration sequencer's step testbench |
| `flow/` | the logic's OpenROAD flow: its settings, constraints, routing set-up and run script (`flow/README.md`) |
