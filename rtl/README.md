# Logic

`sastune_logic` is the slice's logic, written in SystemVerilog that Yosys (`read_slang`),
Verilator and Icarus all accept. Its TX half (`logic_tx`) runs on the TX die's 500 MHz word
clock and 2 GHz byte clock. It calibrates the driver on the replica, keeps the codes tracking
voltage and temperature, sends PRBS7 or the user's words on 16 lanes, and serialises each word
into bytes. Its RX half (`logic_rx`) runs on the RX die's clocks and holds the 8:32 stage, the
PRBS checker with its slot lock, the eye trainer, the eye monitor's loop and the termination
codes. A register block on the TX word clock controls both, and the values that cross between
the two dies' clocks pass through synchronisers in the top. A watchdog on the TX word clock resets
the RX half when the RX stops answering, which is how a delay setting that stops the RX clock
shows on the TX side.

## Clocks, resets and bit order

Each die has a word clock (`*_ck500`, 2 ns) and a byte clock (`*_ck2`, 500 ps), and every ck500
rising edge falls on a ck2 rising edge. The RX clocks are mesochronous with the TX ones. Bit 0
is first in time everywhere: lane i uses `tx_d[8*i +: 8]` and `tx_payload[32*i +: 32]`, and a
word leaves as `word[7:0]` first, then `word[15:8]` and so on. Both resets assert at once and are
released on the second edge of each domain's own clock (`reset_sync`).

The byte clock side copies each new word one ck2 cycle after the ck500 edge that registered it,
when the ck500 phase toggle it saw at the previous edge differs from the toggle now. Byte j of a
word is launched `WORD_LATENCY + j` ck2 cycles after that ck500 edge (`WORD_LATENCY` = 2). Note
that this relies on a ck2 flip-flop taking the value from before a coinciding ck500 edge, as
silicon does. A testbench must therefore raise both clocks in the same time step, or derive
ck500 from ck2 (a nonblocking divider is fine), but never derive ck2 from ck500 through a
nonblocking assignment.

## Ports

| Port | Dir | Width | Clock | Function |
|---|---|---|---|---|
| tx_ck500, tx_ck2, tx_rst | in | 1 | | TX clocks and reset (active high) |
| reg_we, reg_addr, reg_wdata | in | 1, 3, 32 | tx_ck500 | register write, one cycle |
| reg_rdata | out | 32 | tx_ck500 | register read, combinational from reg_addr |
| tx_payload | in | 512 | tx_ck500 | user words, sent while prbs_en is low |
| tx_d | out | 128 | tx_ck2 | bytes to the 16 serialisers |
| pu_code, pd_code | out | 6, 6 | tx_ck2 | driver codes, to `tx_code_reg` |
| code_ld | out | 1 | tx_ck2 | one cycle high, the driver's code registers load on its rising edge |
| rep_pu, rep_pd, rep_dir | out | 6, 6, 1 | tx_ck500 | replica codes, and 1 to drive the replica high |
| cmp_hi, cmp_lo | in | 1, 1 | asynchronous | cal pad above 3/4 VDD, above 1/4 VDD |
| rx_ck500, rx_ck2, rx_rst | in | 1 | | RX clocks and reset |
| rx_q | in | 128 | rx_ck2 | bytes from the 16 demuxes |
| mon_q | in | 1 | rx_ck2 | eye monitor decision |
| rx_payload | out | 512 | rx_ck500 | received words |
| term_en, term_pu, term_pd, term_ld | out | 1, 6, 6, 1 | rx_ck2 | RX termination enable, codes and load |
| dly, mon_dly | out | 127, 127 | rx_ck500 | thermometer lines of dly_code and mon_code, line k high when the code exceeds k |
| cal_done, cal_fail | out | 1 | tx_ck500 | as in STATUS |
| train_done, slot_lock, lock_lost | out | 1 | rx_ck500 | as in STATUS |
| train_fail | out | 1 | rx_ck500, tx_ck500 | as in STATUS: the RX's own flag or the watchdog's |

The eye monitor's decision on `mon_q` is that of the RX die's monitor sampler, which is clocked
once a word on CK only, so the logic compares it with bit 0 of lane 0, the CK sampler's bit.
Comparing the CK and the CKB sampler's bits in turn would need a CKB-phase monitor sampler in the
die, which is not built.

## Registers

The registers sit on the TX word clock. Fields not listed read 0.

| Address | Name | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 cal_en, 1 track_en, 2 update_en, 3 train_start, 4 prbs_en, 5 short_mode | RW, train_start write-one pulse reading 0 | 0x17 | see below |
| 0x1 | STATUS | 0 cal_done, 1 cal_fail, 2 train_done, 3 train_fail, 4 slot_lock, 5 lock_lost, 6 rx_reset, 7 train_busy | RO, rx_reset write-one-to-clear | 0 | train_fail is also set by the watchdog, until the next train_start. rx_reset and train_busy are described below |
| 0x2 | DRV_CODE | [5:0] pu_code, [13:8] pd_code | RO | 0x2020 | driver codes |
| 0x3 | REP_CODE | [5:0] rep_pu, [13:8] rep_pd | RO | 0x0020 | replica codes as driven |
| 0x4 | DLY_CODE | [6:0] dly_code, [14:8] mon_code, 16 override, [30:24] walk_limit | RW, walk_limit RO | 0x7F00_0000 | reads the codes in use and the walk limit that the next train_start carries, writes the override codes. A time-out of the watchdog clears the override |
| 0x5 | ERR_COUNT | [31:0] | RO, a write clears | 0 | errors of all 16 checkers since the clear, saturating |
| 0x6 | CAL_CYCLES | [31:0] | RO | 0 | word clocks from reset release to cal_done or a failed search |
| 0x7 | EYE | [6:0] first, [14:8] last | RO | 0 | passing settings at the edges of the trained eye |

A write to CTRL sets every field, so `train_start` is written together with the others (0x1F
from the reset value). `cal_en` low holds the search, or pauses tracking once the search is done. `track_en` low
pauses the replica's tracking, and `update_en` low stops the idle words and with them every
driver code step. With the override bit set, the RX uses the written dly_code and mon_code and
the trainer and the monitor loop hold. After `train_fail` firmware writes `train_start` again,
and that walk stays below the walk limit (RX logic, section Clock stop).

STATUS bit 6 (`rx_reset`) tells firmware that the watchdog has reset the RX half since the flag
was last cleared, whether the RX was training or tracking. A tracking RX comes back untrained,
so firmware then writes `train_start`. The flag is cleared by writing STATUS with bit 6 set
(0x40), one word clock after the write, and the other bits of a STATUS write are ignored. A reset
in the same word clock as the clear leaves the flag set. `train_start` is held on the TX side
until the RX confirms it, so a write never gets lost, and `train_busy` shows it pending or
running. A request waits for `cal_done` at the RX.

## Calibration

After reset the sequencer (`cal_sequencer`) searches the replica's pull-up code against
`cmp_hi` with the replica driven high, then its pull-down code against `cmp_lo` driven low, six
bits each, MSB first. A bit is kept while the legs are still too weak: the pad below 3/4 VDD
(`cmp_hi` = 0), or above 1/4 VDD (`cmp_lo` = 1). The pull-up trials hold `rep_pd` at 0 and the
pull-down trials hold `rep_pu` at the found code. Each trial lasts 5 word clocks: the pad and the
comparator's 750 Ω and 500 fF input filter settle for 2, the comparator's decision at the
second edge passes two synchroniser flops, and the fifth edge acts on it. The 12 trials take
60 word clocks. On the next edge the driver takes the found codes, they start across to the RX
termination, and `cal_done` rises, so CAL_CYCLES reads 61. Traffic starts on the word after
that, and until then every lane sends zeros, so the first `code_ld` also falls in a zero word.

A search that ends at code 0 or 63 raises `cal_fail` on that same edge instead, and the driver
and termination load their last good codes (32 after reset). A plain binary search stops on the
high-impedance side of the crossing, so the found code is at most one LSB weak.

For example, with unit legs of 1730 Ω (pull-up) and 2060 Ω (pull-down) against 50 Ω to
mid-rail, the pull-up trials are 32, 48, 40, 36, 34, 35 with decisions 0, 1, 1, 1, 0, 1, the
pull-down trials 32, 48, 40, 44, 42, 41, and the codes 34 and 41.

## Tracking and update

Once `cal_done` is up, the sequencer alternates pull-up and pull-down trials at the replica's own
codes, one decision a trial. A side's code moves one LSB after 4 agreeing decisions of that
side, within 1 to 62. A healthy side therefore sees its decision change or its code move at
least every 40 word clocks. If neither happens for 64 word clocks (a comparator stuck while its
code rests at 1 or 62), `cal_fail` rises and tracking stops.

The driver and termination codes move in the idle word alone. Every 1024 words, counted from the
first traffic word, one word of 32 zeros replaces the data on every lane while `update_en` is
set, and the PRBS generators pause for it. A driver code moves one LSB only if the replica's code
stayed strictly above it (or strictly below) through the whole interval before, so a replica
dithering between two codes never moves the driver. Once `cal_fail` is up the driver codes stay.
The new codes travel with the idle word to the byte clock side, which sets `pu_code` and
`pd_code` and raises `code_ld` `SER_LATENCY` + 1 ck2 cycles after the idle word's first byte is
launched (`SER_LATENCY` = 2, in `sastune_pkg`). The code register thus loads one byte into the
idle word at the pad, and a model that applies the codes at the next ck2 edge still lands inside
it. The codes cross to the RX at the same time, and the RX applies them in its own predicted slot,
brought forward by `FRONT_LATENCY` (3 `rx_ck2` cycles from a byte's sampling to `rx_q`, also in
`sastune_pkg`).

## Data

Lane i sends PRBS7 (`b[n] = b[n-6] xor b[n-7]`) from its own nonzero seed, 8 bits apart along
the sequence from lane 0's all-ones state. With `prbs_en` low it sends `tx_payload` instead, and
the idle word then takes the place of one payload word.

## RX half

`logic_rx` keeps these rules:

- Delay tracking uses a third StrongARM on the data pad with its own delay as an eye monitor, not
  the replica code scaled by one TRACK_GAIN, because one gain can't serve ss, tt and ff and one
  replica LSB is worth about 9 ps of clock delay.
- The receiver acquires its slot lock on PRBS after training, then counts 1024-word periods on the
  forwarded clock and ignores zero runs while `prbs_en` is low, so that zero payload words can't
  drop or move the lock.
- The checker runs 44 bits behind the stream. Near each expected slot, and at any slot before
  lock, it masks the whole 32 to 44-zero run and the 7 bits after it, and the lock is acquired
  again after training, so that a bit slip during the walk can't leave the mask one bit off.
- The monitor's line is not matched to the data line, so the loop learns from the first pair of
  edges after training where the trainer's centre lies in the monitor's eye, as an offset from
  the monitor's centre, and moves `dly_code` one step whenever that point is half a step or more
  away. Edges, centres and the offset are resolved to a quarter step. The trainer's centre is moved a
  quarter step toward the failing code beside the eye that counted fewer bit errors when that
  count is under a third of the other side's, and each
  monitor edge is placed where half the comparisons would disagree, from the counts of the last
  code inside and the first outside. The offset is scaled by the monitor's eye width now against
  its width when the offset was taken, because the delay step changes with temperature while the
  skew between the lines does not. The loop compares the CK sampler's bit only, as the die's
  monitor samples on CK alone, and the offset carries the trainer's centre of both samplers from
  training on. An edge that has left the delay range is taken from the other edge and the last
  width seen, so tracking goes on while the eye drifts past code 0 or 127.
- The RX word clock stops with the delayed clock, so the TX side resets the RX when the RX's
  handshake has been silent for 32 word clocks, sets the sticky `rx_reset`, lowers the walk limit
  below the last `dly_code` it received and sends the limit with the next `train_start`. The RX's
  confirm of that request renews the limit to 127 for the next stop.
- The delay code changes one load at a time (thermometer code behind one flip-flop per load), so
  that no code step can select a far code for a moment and cut a clock pulse.

## Crossings

| From | To | Signals | How |
|---|---|---|---|
| tx_ck500 | rx_ck500 | cal_done, track_en, update_en, prbs_en, short_mode | two-flop synchroniser |
| tx_ck500 | rx_ck500 | train_start with the walk limit | request level and limit in one closed-loop handshake copy (`cdc_bus`), held until the RX's confirm comes back, the first copy after an RX reset not used |
| tx_ck500 | rx_ck500 | ERR_COUNT clear | pulse carried as a toggle |
| tx_ck500 | rx_ck500 (reset) | watchdog's RX reset | asserted at once, released on rx_ck500 by `reset_sync` |
| tx_ck500 | rx_ck500 | driver codes | toggle through two flops, the codes read straight from the TX registers (they hold for a whole interval) |
| tx_ck500 | rx_ck500 | override bit and codes | closed-loop toggle handshake (`cdc_bus`) |
| rx_ck500 | tx_ck500 | train_done, train_fail, slot_lock, lock_lost, training, training confirm | two-flop synchroniser |
| rx_ck500 | tx_ck500 | error count, dly_code, mon_code, eye edges | closed-loop toggle handshake (`cdc_bus`), whose copies the watchdog counts |
| tx_ck500 | tx_ck2 | word, code load, driver codes | same-die clocks, copied at phase 1 of the word |

## Checks

`make logic` synthesises `sastune_logic` with Yosys, fails on any latch and on any warning that
`rtl/yosys_waivers.txt` does not list with its reason, prints the generic cell count, and runs
the reset test (`tb/reset_tb.sv`) in Icarus. The reset test holds both resets for 4 word clocks
with the clocks running, releases them, waits 8 word clocks and counts every output bit that is
x or z, with `reg_rdata` read at all eight addresses. It prints `reset_unknowns`, which must be 0.

Three guards of the logic each have a deliberate test bug in `tests/guards/` that takes the guard
out: the trainer's walk limit, the termination's reload after an RX reset and the scaling of the
monitor's offset by the eye's width. `tests/test_logic_guards.py` applies each to a copy of
`rtl/`, `tb/` and `model/`, builds the logic bench's testbench there and runs the one case that
must fail without the guard (`tracking_stop` for the first two, `monitor_scaling` for the third).
pytest prints each result under "logic guards". A guard whose case still passes is a miss and
must be listed in the test with its reason, and a run that does not reach its end fails the test.

The calibration benches (cal, update, txclock and lane) take their driver codes from this RTL.
`benches/calrtl.py` compiles `tb/cal_step_tb.sv` around `cal_sequencer` with Verilator, runs
it from reset with the comparator decisions known so far, and simulates the transistor replica
at each trial that the sequencer asks for next. The step testbench prints `trial = dir pu pd`
when it reaches a trial without a decision, or the loaded codes with `cal_fail` and
`cal_word_clocks` once the sequencer loads. `calsearch.find_codes` and the cal bench's own
search (which draws each seed's mismatch into every trial) both go through it.

## Results

The cal bench with the sequencer in the loop, `signoff sim signoff/sastune.toml cal --corner tt
-j 1` on the benches of commit 1da93ca, and the same with `--corner ff --at temp=100` on commit
33f7ed5, gave the figures below from the schematic, 10 mismatch seeds at each point. They are
the same ranges that the earlier binary search in Python gave, as they should be, since the
sequencer asks for the same trials. Every search loaded at word clock 61. On one core the bench
took 23.5 minutes for both tt points and 11.8 minutes for ff at 100 °C.

| Figure, 10 seeds | tt, 0 °C | tt, 100 °C | ff, 100 °C | Limit |
|---|---|---|---|---|
| driver codes PU, PD | 31–32, 31–32 | 32–34, 32–34 | 25–26, 26–27 | |
| pull-up (Ω) | 49.33 to 50.93 | 48.63 to 51.66 | 50.20 to 52.25 | 42.5 to 57.5 |
| pull-down (Ω) | 49.41 to 51.03 | 48.14 to 51.16 | 48.84 to 50.75 | 42.5 to 57.5 |
| midpoint (mV) | −1.32 to 0.12 | −3.09 to 0.96 | −3.10 to 0.51 | within ±25 |
| termination (Ω) | 48.64 to 50.28 | 48.21 to 51.02 | 48.22 to 50.01 | 42.5 to 57.5 |
