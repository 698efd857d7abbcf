# Driver code register

Each driver's PU and PD codes pass through a `tx_code_reg` of their own, placed next to the
driver's segments. The six flops load together on the rising edge of `code_ld`, and each bit has
a two-inverter buffer sized for its segment's enable pins. The calibration replica's codes stay
unregistered, because they are static during each step of the search.

The point of the register is the carry. In a 31 to 32 PD step all six enables change, and if the
32-weight leg lags the others the line is briefly undriven and the far-end low level lifts towards
the threshold. With the register, the six pull-down leg gates move within 3 ps of each other at
every corner we ran.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `code_ld` | in | loads all six bits on its rising edge, about 8 fins of input load |
| `c5` to `c0` | in | next code from the logic, bit 5 the 32-weight segment |
| `q5` to `q0` | out | enables to the driver's pre-drivers (`pu5`..`pu0` or `pd5`..`pd0` of `tx_driver`) |
| `vdd`, `vss` | supply | |

## Sizes

The flops are transmission-gate master-slave flops with 1-fin devices and a 2/2-fin slave output
inverter, and the load clock is buffered once (4/4 and 4/4 fins) for all six. The bit buffers
are not balanced on purpose. The pre-driver turns a pull-down leg on through its PMOS pair about
10 ps sooner than it turns it off through the 1-fin-per-weight NMOS on `enb`, so q rises about
10 ps after it would fall, and the leg gates then move together. The PU side shares the same
leaf; in the idle word the pull-up leg gates are held off by the data, so a PU step never reaches
the legs while the enables move.

| Bit | Load (PU/PD enable fins) | First inverter P/N | Second inverter P/N | Dummy gate on q P/N |
|---|---|---|---|---|
| 5 | 128/64 | 8/5 | 8/24 | |
| 4 | 64/32 | 3/2 | 3/12 | |
| 3 | 32/16 | 2/1 | 2/4 | 2/2 |
| 2 | 16/8 | 2/1 | 1/2 | 1/1 |
| 1 | 8/4 | 2/1 | 1/3 | 2/2 |
| 0 | 4/2 | 4/1 | 1/4 | |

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
