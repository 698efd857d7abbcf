# Lane model fit

The lane model takes every parameter from transistor runs of the blocks at its own corner. The
model bench (`benches/model.py`) makes these runs four at a time, each a single-threaded
ngspice run, writes the parameter file and then runs the logic on the model. The two Verilator
builds of the model's testbenches share the same four workers. The lane bench runs the same
`fit` with only the runs that the lane needs (see the section on cost) and uses the same file.

## Block runs

Every run below uses the corner's models, supply, temperature, `rfactor`, `cfactor` and `cwire`,
with no mismatch except in the offsets.

| Parameters | Run |
|---|---|
| `pu_g`, `pd_g` | one `tx_driver` (the replica's legs), pad held at 3/4 VDD with the data high or at 1/4 VDD with it low, at code 0 and each single bit, at (vdd, 0.95 vdd) × (0, 100 °C) |
| `term_ratio` | each `rx_term` array alone with its pad at mid-rail, against the driver's array at its calibration point, both at the calibrated codes, mean of pull-up and pull-down |
| `pulse_victim`, `cal_swing`, `clock_phase` | the TX die (`sastune_tx`) at the calibrated codes sends a lone 1 on `d0` and then a step, through `chan_long` to the RX pads with `pad_esd` and `rx_term`, recorded at `din` |
| `pulse_fext` | a bench aggressor (50 Ω, 15 ps edges) sends a lone 1 and then a step, recorded at the victim's `din` |
| `delay` | the delay bench's clock path, walked up one setting every 2 clock periods in one run |
| `delay_cond` | the same path held at settings 0, 64 and 127 at each condition, with 32 and 96 taken as the walk's delay plus the condition's shift interpolated between the held settings |
| `aperture` | `rx_sampler` with a data step swept against its clock, bisected to the step time at which the decision flips, mean of a rising and a falling step |
| `sampler_offset`, `cmp_hi_offset`, `cmp_lo_offset` | seeds 1 to 10: `rx_sampler` with `rx_vref` against mid-rail, and the comparator decks of `cal_offset` against 3/4 and 1/4 VDD |
| `xtalk_skew` | the worst skew of both aggressors by peak distortion on the fitted pulses, with the best sampling phase taken at each skew |

In the lane bench the walk and the sampler offset run with the lane's own RX die draw (seed
11). Their blocks carry the names they have inside `sastune_rx` at the top of the deck, under the
root `rx`, so every device gets the offset it has in the lane. The aperture run is left without
mismatch, since its deck holds two samplers under their own names, and the comparator offsets are
one draw of seed 11 that is not the TX die's, since the comparators sit below `xcal` inside that
die. CKB's spacing after CK is measured in the walk at every setting and printed (its range and
its value at the trained setting), but the model does not read it on this branch, and the new
records `ckb_skew`, `mon_delay`, `aperture_ckb`, `aperture_mon` and `stop_setting` are not
written yet. The monitor's delay at every setting would need the monitor's line in the walk.

The RX die is represented at the data pad by its input load: `pad_esd`, `rx_term`, the 10 Ω
route to `din` and the three samplers held in their reset phase, so that they add their input
capacitance and no kickback. The clock pad carries `pad_esd`, `rx_term` and `rx_clkrx`.

Word inputs of the TX die come from kit flip-flops on its `ck2` (the lane has sources timed as
those flip-flops launch). The TX die's code registers are held as in the lane. A flop pair
makes `d0` high for exactly one byte clock after a trigger, so a trigger next to a clock edge
only moves the lone bit by a word. The bench checks that the bit is one UI wide at the TX pad
and that it leaves with a rising edge of the forwarded clock, which makes it an even bit.
Every launch reference is the rising 50% crossing at the TX pad between the settled low and
high levels there.

The clock path runs start the line from zero with `uic` and a 2 ps largest step, as the lane
does. A held setting is judged on the last three clock edges that passed it whole, which must
agree within 2 ps. After a jump of 32 settings the path still moved by up to 4 ps over the next
few edges at ss, so each setting is held for 12 clock periods. Where a condition is the
corner itself (100 °C at ss, 0 °C at ff) its row is taken from the walk. At tt the walk lies
0.5 to 0.7 ps above the held settings interpolated to the corner, which is the size of the
error this brings. We drive the clock path from the delay bench's pad source. A trial at tt
and 0 °C with the clock sent from a 50 Ω driver through a TX pad and `chan_long` gave the same
pad-to-CK delay within 0.1 ps at the five held settings (313.3, 362.1, 410.8, 465.8 and
518.7 ps), and cost a third more. That no longer holds for the present clock receiver and
buffer. Driven with the pulse run's own RX clock pad waveform, the path under the lane's draw
came 2.06 ps (ss), 1.38 ps (tt) and 0.79 ps (ff) later than with the trapezoid at the lane's
trained settings (scratch runs, schematic; design failure notes, section "Lane sampling after the
clock-buffer, pre-driver and trainer changes"). The fit does not drive its clock path that way
yet.

## Results

The fit figures come from the schematic, printed by `signoff sim signoff/sastune.toml model
--corner CORNER -j 1` on the bench as it stands, with the lane model's runner, logic and
model of commit fff6318 beside it. The fit's own figures are the same without them (tt, ss
and ff also ran that way).

| Figure | tt | ss | ff |
|---|---|---|---|
| driver codes from the replica search, PU/PD | 32/32 | 41/40 | 25/25 |
| PU/PD impedance from the fitted legs at those codes (Ω) | 49.88/49.84 | 49.84/49.54 | 50.23/50.99 |
| `term_ratio` (PU, PD) | 0.524 (0.524, 0.524) | 0.527 (0.525, 0.529) | 0.534 (0.534, 0.534) |
| `cal_swing`, transistors (mV) | 276.2 | 264.2 | 286.8 |
| swing of the model's divider at the same codes (mV) | 341.7 | 323.8 | 355.4 |
| series resistance the divider lacks (Ω) | 23.1 | 21.9 | 23.5 |
| main cursor of `pulse_victim` | 0.944 | 0.928 | 0.952 |
| largest FEXT sample, of the aggressor's swing (%) | 6.87 | 6.90 | 6.97 |
| `clock_phase` (ps) | 33.8 | 32.8 | 33.7 |
| pad to CK at setting 0 (ps) | 318.1 | 392.7 | 258.8 |
| delay range (UI) and largest step (ps) | 3.306, 1.88 | 4.663, 3.07 | 2.002, 1.16 |
| 0 to 100 °C at setting 64 (ps) | 20.2 | 26.4 | 13.6 |
| 5% supply step at setting 64, at 0 and 100 °C (ps) | 2.6, 4.4 | 4.2, 5.9 | 1.3, 2.9 |
| CK edge and far-end data edge, 0 to 100% (ps) | 9.8, 29.6 | 13.0, 35.6 | 8.2, 26.0 |
| `aperture`, rising and falling step (ps) | 3.72 (3.64, 3.80) | 4.67 (4.40, 4.94) | 2.90 (3.05, 2.75) |
| sampler offset over 10 seeds, sigma and mean (mV) | 7.34, −0.92 | 7.55, −1.06 | 7.28, −0.74 |
| comparator offset sigma at 3/4 and 1/4 VDD (mV) | 1.51, 1.73 | 1.82, 1.72 | 1.46, 1.72 |
| worst skew of the model's own sweep at its sampling phase (UI) | 0.5 | 0.5 | 0.5625 |
| worst skew by peak distortion with the best phase at each skew, now `xtalk_skew` (UI) | 0.6875 | 0.625 | 0.6875 |
| CPU seconds of the bench | 2053 | 1703 | 1777 |

The comparator offsets equal the `cal_offset` bench's, since the decks and seeds are the same.
The CPU time was taken with other simulations sharing the machine. The same fit without the
model's runs took 1303 s at tt on a quieter machine. The clock path takes most of it, about
400 s for the walk and 100 s for each held condition, then the TX die's run (about 270 s)
and the offsets (about 170 s).

With the runs four at a time and the walk split in four, the model bench at tt took 14.8
minutes from start to end and 2652 CPU seconds (`signoff sim` of the model bench at tt on the
commit that split the walk, with another worker's simulations on the machine). Its printed
figures equal the serial bench's of the clean-clone CI run of b49f6ba but for the walk's range
(3.307 against 3.306 UI), its largest step (1.89 against 1.88 ps), the monitor's setting after
bring-up (38 against 37) and the drift run's margins (0.414 UI and 58.2 mV against 0.413 UI
and 57.8 mV). The split walk starts each part from its first setting after the same 3.5 ns
of settling as setting 0.

The logic's drift run on the fitted model printed:

| Figure | tt | ss | ff |
|---|---|---|---|
| `cal_word_clocks` | 64 | 64 | 64 |
| `drift_min_ohm`, `drift_max_ohm` | 48.90, 51.13 | 48.94, 60.45 | 39.24, 51.99 |
| `drift_recovery_us` | 0 | 0 | 0 |
| `drift_errors` in `drift_bits` | 0 in 1.25e8 | 0 in 1.27e8 | 0 in 1.23e8 |
| `phase_margin_ui`, `voltage_margin_mv` | 0.416, 75.8 | 0.067, 32.5 | 0.436, 81.5 |

The 60.45 Ω at ss and 39.24 Ω at ff are the fitted impedance at code 32 and 0 °C, the code
after reset. The drift testbench starts its window at the first word clock with `cal_done`
high, and the loaded codes reach the driver's pad `SER_LATENCY` later, so the reset code is
counted once.

## Cost

Every bench prints the CPU seconds of each ngspice run, Verilator build and model run it
started (from `wait4`, so the runs going on side by side in other workers do not count), keeps
them in `cpu_profile.txt` in its run folder, and prints its own total with its children as
`cpu_s`. A FinFET that holds still costs as much as one that switches, so the cuts below take out
runs and devices that no figure needs, and leave every check as it was.

The profile below comes from `signoff sim signoff/sastune.toml model --corner tt` on commit
16c50d7 (the bench before the cuts, with the profile added), while other simulations shared the
machine. It printed `cpu_s` 1952.

| Run | CPU s |
|---|---|
| calibration search, 12 replica trials | 49 |
| Verilator build of `lane_tb` (-O2), of `wave_tb` (-O0) | 114, 33 |
| clock walk in four parts (settings 0, 32, 64, 96 up) | 136, 138, 141, 172 |
| four conditions, five settings held each | 137, 132, 145, 136 |
| TX die pulse run | 317 |
| leg conductances, termination ratio, FEXT run | 40, 4, 13 |
| offsets, ten seeds: samplers, comparators | 37, 121 |
| aperture | 17 |
| model sweep, bring-up, drift run | 0, 4, 50 |

The clock path took 1136 s of it. Four changes cut the bench without touching a check:

- The walk runs in one part. Each part of the split walk settled for 3.5 ns of its own before it
  walked, so the four parts simulated 52 ns against 37 ns for one.
- Each condition holds settings 0, 64 and 127, and the delays at 32 and 96 are the walk's plus
  the condition's shift interpolated between the held settings. In the profiled run the shift at
  32 and 96 lay within 0.36 ps of that interpolation at all four conditions. A trial of the
  three-setting run at tt, 0.95 vdd and 100 °C (the function `clock_condition` run by hand on
  the same header) gave 333.77, 435.47 and 545.19 ps against 333.77, 435.46 and 545.00 ps from
  the five settings, in 89 CPU s against 136. The settling check on the last three edges of each
  held setting is unchanged. With the couplers ahead of every fourth stage a jump of 63 settings
  had not settled at ss within its hold (CI run of 2198293), so each held setting now starts up
  in its own run and is judged after the walk's settling time, which costs about 2.5 times the
  single run (a trial of the three runs at ss, 0.95 vdd and 100 °C gave 403.5, 550.2 and
  703.6 ps).
- The code registers of both dies are held in the pulse run and the lane, as described in the
  README.
- `lane_tb` is built at -O1. In a trial at tt on the profiled run's parameter file the build took
  74 CPU s against 114 at -O2, and the drift run 49 s against 50 with the same figures.

The lane bench leaves out the runs that only the drift run needs: the four condition runs (the
parameter file's `delay_cond` holds the walk's delays at all four conditions, which the file
says in a comment, since the lane runs at the corner alone) and nine of the ten offset seeds
(the sampler offset is the lane's RX die's CK sampler under its own draw and the comparator
offsets one draw of seed 11, each repeated over the ten entries, which the file also says). Its `lane_tb` is built without C++ optimisation, because it
only runs the bring-up: in a trial at tt the build and the bring-up took 52 and 30 CPU s at -O0
against 114 and 4 at -O2, and the logic trained to the same settings (55 and 38).

The lane bench with these cuts, `signoff sim signoff/sastune.toml lane --corner tt` on commit
a4f9bae (load average 8 to 11 on the 8 cores from other simulations), printed `cpu_s` 2077, so
it misses its budget of 2000 by 4% on a loaded machine:

| Run | CPU s |
|---|---|
| calibration search, offsets of seed 11 | 65 |
| Verilator builds of `lane_tb` and `wave_tb`, both -O0 | 48, 32 |
| clock walk in one run, on the RX die's draw | 476 |
| TX die pulse run, code registers held | 243 |
| leg conductances, termination ratio, FEXT run, aperture | 34, 3, 13, 17 |
| bring-up of the logic on the model | 24 |
| TX timing run | 109 |
| lane transient, 13.2 ns (211 UI) | 995 |
| model sweep, model eye, driver impedance | 0, 0, 1 |

The lane deck of this run (both dies with held code registers, the word sources and the
channels) cost 995 CPU s for 211 UI against 1222 s on an idle machine and 2050 s in CI for 230
UI before. It also starts the compare window earlier, because with the code registers held the
forwarded clock reaches the RX pad at 0.26 ns and the RX clock settles at 1.41 ns, where the
lane used to wait for the code load at 2.2 ns. The lane's figures in the same run, all from the
schematic: 0 errors in 152 bits, an eye of 218.85 mV and 0.9185 UI at the sampler input, the
model's eye of the same pattern 223.11 mV and 0.9535 UI (1.95% apart), 0.9908 pJ/bit, the
driver at 49.92/49.84 Ω, delay and monitor settings 58 and 59 from the logic on the model, and
sampling instants 0.3 ps (CK) and 1.7 ps (CKB) from the eye centre. These instants belong to
another die than the earlier 7.0 and 14.9 ps, because the keyed draw gives seed 11 other
offsets than the draw in deck order did.

A second run of the same bench on commit a825f72, while the machine's load fell from 6.5 to 1.8,
printed the same lane figures and `cpu_s` 1938: the walk 427 s, the pulse run 204 s, the TX
timing run 134 s and the lane transient 890 s. It also printed CKB's spacing after CK less 1 UI
from the walk on the RX die's draw, −0.44 to 3.01 ps over the settings and 1.62 ps at the trained
setting 58. The budget is thus met at tt on a quiet machine and missed on a loaded one, and ss
and ff were not run.

The model bench with the same cuts, `signoff sim signoff/sastune.toml model --corner tt` on
commit cd41bda (load average about 8.5), printed `cpu_s` 1349 against 1952 before, and so misses
its budget of 1000:

| Run | CPU s |
|---|---|
| calibration search | 49 |
| Verilator builds of `lane_tb` (-O1) and `wave_tb` (-O0) | 88, 36 |
| clock walk in one run | 420 |
| four conditions, three settings held each | 71, 66, 67, 65 |
| TX die pulse run, code registers held | 198 |
| leg conductances, termination ratio, FEXT run, aperture | 34, 3, 10, 22 |
| offsets, ten seeds: samplers, comparators | 36, 113 |
| model sweep, bring-up, drift run | 0, 5, 50 |

Its fitted figures equal those of the profiled run before the cuts but for the following. The
walk gave 3.306 UI of range and a largest step of 1.876 ps (3.307 and 1.894 ps in four parts).
With the code registers held, the pulse run gave a clock phase of 33.76 ps (33.83) and a main
cursor of 0.9442 (0.9443). The three held settings moved the temperature drift at setting 64 from 20.21 to 20.29
ps and the supply steps from 2.648 to 2.706 ps (0 °C) and from 4.411 to 4.433 ps (100 °C). The
offsets come from the draw keyed by instance path, which gives seed 1 to 10 other offsets than
the draw in deck order did: sampler sigma 6.04 mV (mean 3.43 mV) against 7.34 mV, comparators
1.375 and 1.670 mV against 1.507 and 1.734 mV. On that model the logic calibrated to codes 31/31
(32/32 before), trained to setting 55 as before, and the drift run gave 0 errors in 1.248e8
bits, 50.68 to 52.60 Ω, a phase margin of 0.410 UI and a voltage margin of 74.5 mV (0.414 UI and
58.2 mV before), all from the model. The walk put CKB 0.48 ps more than 1 UI after CK at the
trained setting, and −0.23 to 0.82 ps over all settings, without mismatch.

Three later cuts apply to the fit. Every clock-path deck carries `.option xmu=0.49 chgtol=1e-16
klu` and takes the clock from a B source with the pulse's corners. The walk at ff had stopped on
"timestep too small" and run again at 1 ps, and with the smaller charge tolerance it runs through
at 2 ps, like the other corners. The pulse run leaves out the TX die's replica driver and
comparators, which hold still and touch no net of the run. The model bench no longer builds the
wave testbench, so it no longer prints the model's own skew sweep, which no row holds. The worst
skew by peak distortion, which the parameter file takes, is printed as before.
The runs that showed each of them are in the design failure notes, section "Cost of the lane and
model benches".

## Aggressor skew

The parameter file, the lane and the model's copy of the lane take the worst skew of both
aggressors by peak distortion on the fitted pulses: for each skew in 1/16 UI steps the eye is
taken at its best sampling phase, and the skew with the smallest eye is used. Both benches print
the table. At tt in the lane run above it read as follows, with the eye as a share of the
far-end swing (the bench of that commit labelled the column mV; it holds tenths of a percent):

| Skew (UI) | 0 | 0.125 | 0.25 | 0.375 | 0.5 | 0.5625 | 0.625 | 0.6875 | 0.75 | 0.875 |
|---|---|---|---|---|---|---|---|---|---|---|
| eye (% of swing) | 87.6 | 87.0 | 86.5 | 86.7 | 88.2 | 86.4 | 82.0 | 80.2 | 82.3 | 85.5 |
| best phase (UI) | 0.25 | 0.25 | 0.25 | 0.25 | 0.25 | 0.3125 | 0.3125 | 0 | 0.0625 | 0.1875 |

The model's own sweep at its sampling phase had put the worst skew at 0.5 UI, which is the most
favourable one in this table. The lane's eye at 0.6875 UI (218.85 mV) is 23 mV below the 242.05
mV of the CI run at 0.5 UI, though that run also had another mismatch draw.

## Known gaps

The lane model's level equations put the driver against the termination through a series
resistance, `series_ohm`, which the fit sets so that the model's swing at the calibrated codes
equals the transistor run's `cal_swing` (22 to 24 Ω, against the trace's 25.9 Ω of DC resistance
between the pads). Without it the model's swing was 23 to 24% larger than the transistors' at
every corner, and its eye height with it.

The pulses see the RX die's input load but not the samplers' kickback, which the lane's own
transistor run keeps.
