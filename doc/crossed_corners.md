# Crossed corners

The locked corners pair slow transistors with low supply, high temperature and high R and C
(ss), and fast transistors with the opposite (ff). The specification's ranges also allow the
crossings, so each block's shortest bench was run once at four of them, outside CI:

| Point | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss cold | ss | 0.665 V | 0 °C | +20% |
| ff hot, low supply | ff | 0.665 V | 100 °C | −20% |
| ss, fast passives | ss | 0.665 V | 100 °C | −20% |
| ff, slow passives | ff | 0.735 V | 0 °C | +20% |

Each point is the corner with `--at` on `signoff sim signoff/sastune.toml BENCH`, for example
`--corner ss --at temp=0` or `--corner ff --at rfactor=1.2 --at cfactor=1.2`. Every figure comes
from the schematic. The cal bench ran before the break-before-make pre-driver joined the design,
which sets only the leg gates' levels at DC, and before the search's last solver change. The
txclock and update benches ran on the design as it stands apart from the RX clock path, which
they do not contain, and the delay and lane benches on the design as it stands.

## Channel

Only `pad_esd` spreads with R and C, so the trace figures do not move. The long trace's loss
with its pads is 3.73 dB at ss cold and ff with slow passives, and 3.48 dB at the other two
points. Every channel row is met at all four.

| Point | Long loss (dB) | FEXT (dB) | Short loss (dB) | Pulse error (%) | p0/H0 |
|---|---|---|---|---|---|
| ss cold | 3.100 | −27.55 | 1.100 | 0.41 | 0.951 |
| ff hot, low supply | 3.100 | −27.55 | 1.100 | 0.41 | 0.960 |
| ss, fast passives | 3.100 | −27.55 | 1.100 | 0.41 | 0.960 |
| ff, slow passives | 3.100 | −27.55 | 1.100 | 0.41 | 0.951 |

## RX clock path (delay bench)

These runs are on the line as it now stands (8 kΩ stages, 0.46 fF units, slvt receiver and
buffer). The line passed the clock at every setting at each point (no mismatch drawn).

| Point | Range (UI) | Largest step (UI) | Supply step (UI) | Code step error (UI) | CK/CKB skew (ps) |
|---|---|---|---|---|---|
| ss cold | 4.63 | 0.052 | 0.075 | 0.052 | 0.58 |
| ff hot, low supply | 2.10 | 0.019 | 0.057 | 0.020 | 0.52 |
| ss, fast passives | 2.16 | 0.020 | 0.088 | 0.023 | 1.21 |
| ff, slow passives | 4.70 | 0.047 | 0.041 | 0.0616 | 0.30 |

Every delay row holds at all four points. The thinnest margins are the code step error with slow
passives at ff, 0.0616 UI against 0.0625, where the 0.46 fF units are at their largest in time, and
the range at the ff corner itself, 2.02 UI against 2 (2.10 UI at ff hot with low supply). The
earlier line of 12 kΩ stages and 0.28 fF units missed the supply step at ss cold (0.190 UI) and at
ss with fast passives (0.167 UI), and its CK/CKB skew reached 2.41 ps there, over the 2 ps budget
(`doc/failures.md`).

## TX clock and pre-driver (txclock bench)

| Point | Codes PU/PD | UI asymmetry (ps) | Overlap (ps) | Pad delay rise/fall (ps) |
|---|---|---|---|---|
| ss cold | 38/38 | 0.63 | −3.63 | 63.5/63.8 |
| ff hot, low supply | 26/26 | 1.08 | −0.60 | 51.4/51.0 |
| ss, fast passives | 31/30 | 1.12 | −1.77 | 67.2/67.5 |
| ff, slow passives | 34/35 | 0.53 | −1.18 | 43.3/43.1 |

Both rows hold everywhere. The thinnest margin is the falling-edge gap of 0.60 ps at ff hot with
low supply.

## Code register (update bench)

| Point | Largest glitch (mV) | Leg skew (ps) |
|---|---|---|
| ss cold | 1.76 | 4.95 |
| ff hot, low supply | 9.13 | 4.71 |
| ss, fast passives | 3.66 | 4.41 |
| ff, slow passives | 11.38 | 4.56 |

Both rows hold, but the leg skew comes within 0.05 ps of its 5 ps limit at ss cold. The
register's buffers were skewed against the earlier pre-driver's turn-on and turn-off times, and
the break-before-make pre-driver moved those times, so they are the first thing to retune.

## Calibration (cal and cal_offset benches, 10 mismatch seeds)

At ss cold the calibration search failed on the earlier replica deck ("timestep too small" at
`cal_ck`) and now passes with nodesets on the comparator tails and output latches.

| Point | Offset sigma hi/lo (mV) | Pull-up worst (Ω) | Pull-down worst (Ω) | Midpoint worst (mV) | Termination (Ω) |
|---|---|---|---|---|---|
| ss cold | 1.39/1.75 | 52.27 | 51.62 | −2.70 | 49.85 to 51.16 |
| ff hot, low supply | 1.92/1.63 | 53.59 | 53.53 | −3.26 | 48.82 to 50.61 |
| ss, fast passives (100 °C) | 1.83/1.72 | 52.62 | 51.98 | −3.36 | **54.36 to 56.13** |
| ff, slow passives (0 °C) | 1.45/1.73 | 52.40 | 51.64 | −3.29 | **47.24 to 48.57** |

Every row holds. The termination stays inside its 42.5 to 57.5 Ω row but leaves its own 50 ± 2 Ω
target when R and C spread against the transistors, because its re-weighting assumes the
transistor and resistor split of the three corners. Holding ±2 Ω there needs the termination
calibrated against its own replica.

## Lane

The lane is the shortest bench that carries the samplers, dividers, serialiser and demux, so it
was run at the two points that stress timing most, with mismatch from seed 11 and the aggressors
at their worst skew, as at the locked corners.

| Point | Errors / bits | Eye height (mV) | Eye width (UI) | Setting | Energy (pJ/bit) | CPU (s) |
|---|---|---|---|---|---|---|
| ss cold, 12 kΩ line, 1 ps step | 0 / **104** | 198.95 | 0.886 | 2 | 0.749 | 3115 |
| ff hot, low supply, 12 kΩ line, 1 ps step | 0 / 144 | 218.92 | 0.893 | 9 | 0.831 | 3053 |
| ss cold | 0 / 152 | 197.25 | 0.883 | 12 | 0.796 | 1924 |
| ff hot, low supply | 0 / 160 | 213.17 | 0.887 | 56 | 0.908 | 1760 |

The last two rows are on the design and bench as they stand. Every bit compared was right at both
points in every run. In the first run at ss cold only 104 bits were compared against the 127 of
the row, because the CML clock path settled 5.1 ns into the run and the words before it were not
compared. The lane's run length now follows the forwarded clock's arrival at the RX pad and the
settling of the clock path at the corner, with 1 ns of margin. At ss cold the clock then settled
at 5.05 ns against the 5.67 ns allowed for, and 152 bits were compared. The eye plots
`doc/lane_eye_ss_cold.png` and `doc/lane_eye_ff_hot.png` come from the last two runs.
