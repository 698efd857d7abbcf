# Driver code register

Each driver's PU and PD codes pass through a `tx_code_reg` of their own, placed next to the
driver's segments. The six flops load together on the rising edge of `code_ld`, and each bit has
a two-inverter buffer sized for its segment's enable pins. The calibration replica's codes stay
unregistered, because they are static during each step of the search.

The point of the register is the carry. In a 31 to 32 PD step all six enables change, and if the
32-weight leg lags the others the line is briefly undriven and the far-end low level lifts towards
the threshold. With the register, the six pull-down leg gates move within 3.7 ps of each other at
every corner we ran, with the wire loads at their estimate and at twice it.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `code_ld` | in | loads all six bits on its rising edge, about 8 fins of input load |
| `c5` to `c0` | in | next code from the logic, bit 5 the 32-weight segment |
| `q5` to `q0` | out | enables to the driver's pre-drivers (`pu5`..`pu0` or `pd5`..`pd0` of `tx_driver`) |
| `vdd`, `vss` | supply | |

## Sizes

The flops are transmission-gate master-slave flops with 1-fin devices and a 2/2-fin slave output
inverter, and the load clock is buffered once (4/4 and 4/4 fins) for all six. The bit buffers are
sized together with the enable path of `tx_predrv`, and they must hold the leg gates together with
the wire loads at their estimate and at twice it (the `wireloads` bench). That rules out 1-fin
stages into a wire, because such a stage moved its bit by 3 to 4 ps at tt when its wire doubled.
Every buffer stage now has at least 2 fins on the edge that matters, and bits 3 to 0 share one
size because the pre-driver's floors give them the same 16 fins of `en_pd`. The pre-driver turns
a leg off through an NMOS of 3 fins per weight, about as fast as it turns it on, so q rises only
3 to 5 ps after it falls. Bits 1 and 0 have a weaker first NMOS, which delays their rise,
because their small legs turn on first. The PU side shares the same leaf. In the idle word the
pull-up leg gates are held off by the data, so a PU step never reaches the legs while the enables
move.

| Bit | Load (PU/PD enable fins) | First inverter P/N | Second inverter P/N | Dummy gate on q P/N |
|---|---|---|---|---|
| 5 | 160/64 | 10/10 | 16/24 | |
| 4 | 80/32 | 3/3 | 5/8 | |
| 3 | 40/16 | 4/3 | 4/6 | 1/1 |
| 2 | 20/16 | 4/3 | 4/6 | 1/1 |
| 1 | 10/16 | 4/2 | 4/6 | 1/1 |
| 0 | 5/16 | 4/2 | 4/6 | |

Note that these sizes are matched to the present `tx_predrv`. A change to its enable devices moves
the rise and fall times at the legs, and the update bench will show it as leg skew.

## Update bench

`benches/update.py` holds the data input of one `tx_driver` low (an idle word), with both codes
coming through two registers, into the long trace with quiet terminated aggressors and the RX pad
with `rx_term` on. The codes come from the replica search (`calsearch.find_codes`) at the corner.
It loads PD 31, 32, 31 and then PU 31, 32, 31, 1.2 ns apart, and prints for each step the
excursion of the far-end level beyond its old and new settled values (`glitch_mv`), the spread of
the pull-down leg gates (`leg_skew_ps`, PD steps only) and the spread of the register outputs
(`enable_skew_ps`). One LSB of PD moves the far-end low level by about 1.8 mV.

The figures below come from the schematic, printed by `signoff sim signoff/sastune.toml update
--corner C -j 1` with the `--at` settings shown. At ss and 0 °C the replica search does not
converge (a calibration failure, not the register's), so that point ran the same bench with codes
38/38 from an ideal-comparator search on the driver's own legs.

| Point | Codes PU/PD | PD 31→32 glitch (mV) | PD 32→31 glitch (mV) | PU steps glitch (mV) | Leg skew (ps) |
|---|---|---|---|---|---|
| tt | 32/31 | 2.17 | 0.68 | 0.05, 0.03 | 1.28, 1.94 |
| ss | 40/39 | 4.76 | 2.70 | 0.04, 0.03 | 2.82, 1.72 |
| ff | 25/25 | 2.32 | 5.88 | 0.06, 0.04 | 0.68, 2.63 |
| ss, 0 °C | 38/38 | 5.19 | 4.44 | 0.04, 0.03 | 2.70, 1.49 |
| ff, 100 °C, 0.665 V | 26/26 | 1.79 | 3.56 | 0.06, 0.04 | 0.83, 2.38 |
| ss, rfactor and cfactor 0.8 | 31/30 | 8.26 | 6.15 | 0.06, 0.05 | 2.80, 1.72 |
| ff, rfactor and cfactor 1.2 | 34/34 | 3.39 | 6.94 | 0.04, 0.03 | 0.70, 2.60 |

The rows are `update_glitch` (at most 15 mV) and `update_leg_skew` (at most 5 ps).
The table was taken with the sizes before the resize for doubled wires. With the present sizes the
bench gives glitches of 7.902, 8.746 and 7.635 mV and leg skews of 2.926, 3.623 and 3.002 ps at
tt, ss and ff, the worse PD step each time (commit e149796, codes 32/32, 41/40 and 25/25).

## RX termination

The RX die has four code registers of its own (`rx_code_reg`), one for each side of the data and
clock terminations, loaded together on `term_ld` in the RX's predicted idle slot (`sastune_rx`). Their
outputs reach the legs of `rx_term` through one gate driver per bit, a NAND with `term_en`
followed by inverters. The carry is harder here than at the driver, because the far end is the
termination's own pad. A 31 to 32 step swaps about half of one side's conductance, and with both
halves near their threshold at mid-swing the pad dips. Run with ideal gate ramps on the legs alone
(tt, scratch decks), a PU 32 to 31 step glitched by about 40 mV when all legs crossed VDD/2
together, under 5 mV when the legs turning on led by 2 to 3 ps, and by 15 to 20 mV for every
picosecond away from that lead.

Each driver stage is therefore sized with its leg, about 17, 8.5, 4.5, 2, 1 and 2 times the bit 1
driver, so that every leg gate sees the same fanout, and the rising code edge has the fast side of
every stage. The PU side's two inverters are half as large again as its NAND's scale, which gives
leg gate edges of 3 to 8 ps (20 to 80%) at tt and narrows the lead that the pad needs. The
register's outputs rise 7 to 15 ps after they fall at these loads, and the skewed stages turn that
into a lead of the legs turning on. The bits are then trimmed one by one (see the comments in
`spice/rx_term.sp`), because the register's six outputs are up to 4 ps apart in each direction.
The gate drivers are static in normal operation and add no DC current or impedance, so the
termination rows of the `cal` bench do not move.

The update bench steps the termination after the driver. The termination register takes the
calibrated codes on the driver's first load and is idle through the driver's six loads. Its own
six loads follow 1.2 ns apart (PD 31, 32, 31, then PU 31, 32, 31 with PD back at its calibrated
code), and for each of the four measured steps the bench prints `term_glitch_mv`, the excursion
of the RX pad beyond its old and new levels, `term_leg_skew_ps`, the spread of the six leg gates
of the side that steps, and `term_enable_skew_ps`, the spread of the register outputs. The rows
are `update_term_glitch` (at most 15 mV) and `update_term_leg_skew` (at most 5 ps). The run is
twice as long as before and holds two more registers, so the bench's CPU time at tt went from
about 150 s (the whole `signoff sim` run, timed from outside) to 276 s (`cpu_s`, printed last).

The figures below come from the schematic, printed by `signoff sim signoff/sastune.toml update
--corner C` at the corner shown. The driver's own steps in the same runs read within 0.02 mV of
the bench before this change at tt (6.930 against 6.922 mV for PD 32 to 31) and of the last CI
run at ss and ff (3.379 and 10.951 against 3.38 and 10.96 mV).

| Corner | Codes PU/PD | PD 31→32, 32→31 glitch (mV) | PU 31→32, 32→31 glitch (mV) | Leg skew, PD then PU steps (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 32/32 | 8.53, 2.91 | 10.83, 2.32 | 3.54, 2.83, 2.88, 2.51 | 276 |
| ss | 41/40 | 8.49, 3.96 | 12.09, 2.13 | 4.66, 3.68, 4.60, 3.97 | 297 |
| ff | 25/25 | 7.36, 14.56 | 12.74, 14.54 | 2.84, 2.37, 2.53, 2.01 | 286 |

Note that ff holds the glitch row by only 0.4 mV, on both 32 to 31 steps. In scratch decks of
the two registers, the termination and a 50 Ω line, both of those steps bumped the pad at ff,
because the small legs came in slightly early. The lead that the pad needs follows the gate
edges, which are 1.5 to 1.8 times slower at ss than at ff, and the register's skew that sets the
lead does not follow them exactly. A change to `rx_code_reg`'s bit buffers, or to the
termination legs, must be checked on this bench at all three corners.

`rx_code_reg` is the driver's register as it was when `rx_term` was trimmed. When the driver's
register was resized for doubled wires, the termination on the same cell glitched by up to
89.4 mV with its leg gates 11.5 ps apart (update bench at tt, schematic, commit 8d87e0c), so the
termination kept the old buffers in a cell of its own.
