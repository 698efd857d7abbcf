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
from the schematic. The cal and delay benches ran on the blocks as they were merged, before the
break-before-make pre-driver joined them, which sets only the leg gates' levels at DC and does
not touch the clock path. The txclock, update and lane benches ran on the merged design.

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

The line passed the clock at every setting at all four points (no mismatch drawn).

| Point | Range (UI) | Supply step (UI) | Code step error (UI) | CK/CKB skew (ps) |
|---|---|---|---|---|
| ss cold | 3.98 | **0.190** | 0.054 | 1.10 |
| ff hot, low supply | 1.69 | 0.100 | 0.017 | 0.84 |
| ss, fast passives | 1.77 | **0.167** | 0.023 | **2.41** |
| ff, slow passives | 3.86 | 0.083 | 0.0625 | 0.45 |

The supply step misses its 0.12 UI at ss cold and with fast passives at ss, as it does at the ss
corner itself (0.172 UI). Ss cold is the worst point, with 8.0 ps of the step in the CMOS
periphery, and it stands in `signoff/pending`. The code step error sits on its limit with slow
passives at ff, and the CK/CKB skew is over its 2 ps budget with fast passives at ss (no row
holds the skew).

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
| ss cold, first run | 0 / **104** | 198.95 | 0.886 | 2 | 0.749 | 3115 |
| ss cold, second run | 0 / 144 | 196.35 | 0.884 | 1 | 0.748 | 2540 |
| ff hot, low supply | 0 / 144 | 218.92 | 0.893 | 9 | 0.831 | 3053 |

Every bit compared was right at both points. In the first run at ss cold only 104 bits were
compared against the 127 of the row, because the CML clock path settled 5.1 ns into the run and
the words before it were not compared. The lane's run length now follows the forwarded clock's
arrival at the RX pad and the settling of the clock path at the corner, with 1 ns of margin. The
second run at ss cold, on that bench with a 2 ps largest step, allowed for settling until 5.61 ns,
saw the clock settle at 5.11 ns and compared 144 bits without error. The ff hot run was not
repeated with the 2 ps step.
