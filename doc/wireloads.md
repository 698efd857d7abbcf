# Wire loads

Every local net of the IP carries an estimated wire load `cwire` (0.15 fF at every corner). The
driver, its pre-drivers and the final mux set the eye and the driver's switching margins, so the
`wireloads` bench reruns them with those estimates doubled. It fits the lane model with normal
loads, lets the logic calibrate and train on it as the lane bench does, and then runs the
transistor lane and the driver's timing margins with the wires doubled on the codes found there.
A chip does not recalibrate for its own wiring, so the codes stay as they were.

## What is doubled

The bench copies the leaf netlist that signoff hands it and every SPICE level into its own run
folder, and changes `{cwire}` to `{2*cwire}` on every capacitor of the subcircuits below. It
counts the capacitors it changed in each and stops when a count differs from the table, when a
subcircuit is missing or defined twice, or when `cwire` appears inside one of them in any other
form. The product netlists are not touched.

| Subcircuit | Capacitors | Where it stands in the lane deck |
|---|---|---|
| `tx_driver` | 4 | data and clock drivers, and the calibration replica |
| `tx_predrv` | 7 | six in each driver, one per segment |
| `tx_leg_pu`, `tx_leg_pd` | 2 each | one of each per segment |
| `tx_mux2` | 15 | the final 2:1 data mux and the forwarded-clock mux |
| `tx_code_reg` | 44 | the drivers' four code registers |
| `sastune_tx` | 26 | `dout` and `fwd` (mux to driver) and the 24 register outputs to the drivers |

The RX termination's four registers are `rx_code_reg`, a separate cell, and keep their normal
loads. The replica holds still during the lane, so its doubled wires only add to the run, not to
the figures. The `txclock` and `update` benches draw the mux outputs
and the register outputs in their own decks, and the bench passes `{2*cwire}` to those lines
through the `wire` argument of `txclock.run` and `update.run`.

## Impedance

`cwire` is a capacitance, so at the kept codes the driver's DC impedance cannot move with wire
loads. The bench still prints `min_ohm` and `max_ohm` (the lower and the higher of the pull-up at
3/4 VDD and the pull-down at 1/4 VDD, with the doubled netlists) for the locked rows, and prints
the same two impedances with the normal netlists beside them, which agree to the printed digit.
Wire loads do move the impedance seen by an edge, and that shows in the eye below, not in these
rows.

## Results

The lane at normal loads came from `signoff sim signoff/sastune.toml lane --corner C` and the lane
with the wires doubled from `signoff sim signoff/sastune.toml wireloads --corner C`, both at commit
a0f306c, one bench at a time per corner on a shared machine (not CI). All are schematic runs with
mismatch from seed 11 and the aggressors at the worst skew by peak distortion, placed from the
victim's launch as the fit defines it. At each corner both ran on the same codes and settings,
which the logic found on the model fitted at normal loads: driver and termination 32/32, delay
setting 52 and monitor setting 32 at tt, 41/40, 30 and 15 at ss, and 25/25, 84 and 53 at ff.

| Lane, normal → doubled | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 errors in the bits compared | 0 in 152 → 0 in 152 | 0 in 160 → 0 in 160 | 0 in 152 → 0 in 152 | 0, at least 127 bits |
| eye height at the sampler input (mV) | 222.18 → 219.77 | 198.84 → 193.48 | 233.09 → 231.03 | at least 130 at ss |
| eye width at the sampler input (UI) | 0.9195 → 0.9076 | 0.8578 → 0.8322 | 0.9319 → 0.9241 | at least 0.6 at ss |
| sampling instants from the eye centre, CK and CKB (ps) | 1.40, 1.19 → 1.12, 0.93 | 2.72, 2.41 → 2.50, 2.19 | 0.97, 1.02 → 0.69, 0.75 | |
| lowest and highest driver impedance (Ω) | 49.84, 49.92 → 49.84, 49.92 | 49.54, 49.84 → 49.54, 49.84 | 50.23, 50.99 → 50.23, 50.99 | 42.5 to 57.5 |
| energy (pJ/bit) | 1.0181 → 1.0197 | 0.8717 → 0.8733 | 1.2191 → 1.2217 | |
| model's eye against the transistors' (%) | 1.91 → 3.03 | 3.91 → 6.79 | 2.07 → 2.98 | |
| model's margin against the transistors' (%) | 5.05 → 6.33 | 8.93 → 12.02 | 3.24 → 4.08 | |
| CPU seconds of the bench, with its fit | 1,303 → 1,579 | 1,224 → 1,543 | 1,384 → 1,640 | 2000 (budget) |

The normal-load impedances in the doubled column are the wire-load bench's own DC runs, which
agree with the normal netlists to the printed digit. The doubled wires cost the eye 2.4 mV and
0.012 UI at tt, 5.4 mV and 0.026 UI at ss and 2.1 mV and 0.008 UI at ff. The forwarded clock
passes the same mux and driver as the data, so both slow together (2.5 ps more from mux to pad
at tt and 3.6 to 4.1 ps at ss in the `txclock` rerun below), and the sampling instants move only
0.2 to 0.3 ps towards the eye centre. The model's eye is the normal-load model, so its error
against the transistors grows by the same amount. The wire-load bench costs more than the lane
bench because it reruns the `txclock` and `update` margins beside the lane.

Before the resize of the pre-drivers, the margins ran on the lane's codes at each corner: 32/32
at tt from the wire-load bench at commit 56a91e8, and 41/40 at ss and 25/25 at ff from the lane
of the CI run of 8c8a01c. The tt and ss columns with doubled wires come from the wire-load bench
at commits 56a91e8 and 3a96fdb, and agree with the
script's to the printed digit. Every other figure comes
from a script that called `txclock.run` and `update.run` with the corner's settings and the
bench's doubled copies or the normal netlists, outside signoff and with the benches of commit
56a91e8. At these codes the normal-load figures agree to the printed digit with those of the
`txclock` and `update` benches in README.md, which suggests that their replica search found the
same codes. The overlap is the worst pre-driver overlap of the whole driver and of every segment at
63/63 (negative for a gap), and the glitch and spread are the worse of the two PD steps.

| Margin, normal → doubled, before the resize | tt | ss | ff | Limit |
|---|---|---|---|---|
| pre-driver overlap (ps) | −2.11 → −2.27 | −1.43 → −0.70 | −1.13 → −0.88 | at most 0 |
| update glitch (mV) | 6.92 → 8.57 | 3.38 → 7.25 | 10.96 → 10.47 | at most 15 |
| leg-gate spread (ps) | 3.93 → **9.51** | 4.44 → **14.36** | 4.56 → **6.56** | at most 5 |
| pad delay from the mux output, rising/falling (ps) | 52.03/51.86 → 54.54/54.60 | 68.75/68.63 → 72.32/72.71 | 42.11/41.84 → 44.05/43.91 | |

The overlap and the glitch stayed inside their limits at every corner, the leg-gate spread did
not. The pre-drivers of the small segments slowed most, because `tx_predrv` scaled every device
with the segment's weight while each of its nets keeps one wire load, and the code register's
bit skews were trimmed for the normal load. Doubling the wires of `tx_predrv` alone (a trial at
tt, the same script) gave 8.96 ps, the code registers alone 4.40 ps, and the legs and the
driver's input buffer alone left the spread at 2.89 ps.

### After the resize

The pre-driver's enable path now has fin floors for the small segments and turns a leg off about
as fast as it turns it on, and the driver's code register has no 1-fin stage on a wire
(`doc/code_register.md`). The RX termination keeps the old register as `rx_code_reg`. The
normal-load figures below come from the `update` and `txclock` benches at commit e149796, whose
replica search found the lane's codes at every corner (32/32, 41/40 and 25/25). The doubled
columns come from `signoff sim signoff/sastune.toml wireloads --corner C`, tt and ss at commit
6cdb922 and ff at commit 25cc8f8, which have the same circuits as e149796. A script that called
the bench's own `margins` (`txclock.run` and `update.run` on the bench's doubled copies) outside
signoff gave the ss and ff columns to the printed digit. All are schematic runs.

| Margin, normal → doubled | tt | ss | ff | Limit |
|---|---|---|---|---|
| pre-driver overlap (ps) | −1.95 → −2.34 | −1.22 → −0.78 | −0.77 → −0.72 | at most 0 |
| update glitch (mV) | 7.90 → 3.84 | 8.75 → 3.50 | 7.64 → 5.88 | at most 15 |
| leg-gate spread (ps) | 2.93 → 1.88 | 3.62 → 2.02 | 3.00 → 1.80 | at most 5 |
| pad delay from the mux output, rising/falling (ps) | 52.09/52.01 → 54.59/54.73 | 68.83/68.54 → 72.40/72.64 | 42.14/41.67 → 44.08/43.75 | |

Doubling the wires now moves every leg gate by 5.4 to 7.4 ps at tt. The smaller segments still
move up to 1.7 ps more than the 32-weight one, but they start 1.5 to 2.9 ps ahead of it, so the
spread is smaller with doubled wires than with normal ones. The overlap has the least room at
ff, where the whole driver's falling edge leaves a gap of 0.77 ps at normal loads (1.13 ps
before the resize). The larger N8 adds drain to every `gn`, which a 16 Gb/s toggle pattern
through `tx_driver` alone shows as 0.0048 mA more supply current at tt, about 0.0002 pJ per bit
for each driver (a scratch deck run with the old and the new leaf netlists).

The wire-load bench of commit a0f306c printed the same three margins with doubled wires at every
corner (ff: overlap −0.72 ps, glitch 5.882 mV, spread 1.802 ps), and met the eye, error and
impedance rows at every corner in the table above.

## Running it

`make wireloads` runs the bench at tt (`make wireloads CORNER=ss` for another corner), which is
`signoff sim signoff/sastune.toml wireloads --corner tt` with the project's Python environment.
It prints everything the lane bench prints, the pre-driver overlap and pad timing of `txclock`,
the glitch and leg-gate spread of each `update` step, `min_ohm`, `max_ohm` and `cpu_s`. It runs
at most two ngspice runs at a time: the fit's block runs, then the lane beside the margin reruns.
The runs of commit a0f306c above cost 1,579, 1,543 and 1,640 CPU s at tt, ss and ff on a shared
machine, most of it the fit and the lane transient as in the lane bench, within the 2,000 CPU s
that a lane-sized bench may take with its fit.
