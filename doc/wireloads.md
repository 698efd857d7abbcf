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
| `tx_code_reg` | 44 | the drivers' four code registers and the RX termination's four |
| `sastune_tx` | 26 | `dout` and `fwd` (mux to driver) and the 24 register outputs to the drivers |

The replica and the RX termination registers hold still during the lane, so their doubled wires
only add to the run, not to the figures. The `txclock` and `update` benches draw the mux outputs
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

RESULTS

## Running it

`make wireloads` runs the bench at tt (`make wireloads CORNER=ss` for another corner), which is
`signoff sim signoff/sastune.toml wireloads --corner tt` with the project's Python environment.
It prints everything the lane bench prints, the pre-driver overlap and pad timing of `txclock`,
the glitch and leg-gate spread of each `update` step, `min_ohm`, `max_ohm` and `cpu_s`. It runs
at most two ngspice runs at a time: the fit's block runs, then the lane beside the margin reruns.
