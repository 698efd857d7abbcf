# RX logic

`logic_rx` is the receiver's half of `sastune_logic`. It runs on the RX word clock (`rx_ck500`) and
the RX 2 GHz clock (`rx_ck2`), which are mesochronous with the TX clocks. It assembles each lane's
bytes into words, checks the PRBS7 of all 16 lanes, trains the sampling delay, keeps the delay
centred with the eye monitor afterwards, and loads the RX termination codes. The top synchronises
every TX-domain input into `rx_ck500` before it reaches this block. The RX word clocks are divided
from the delayed CK, so a delay setting that stops the clock stops this whole block, and only the
TX side's watchdog (`rx_watchdog`, see Clock stop) can bring it back.

| Module | Function |
|---|---|
| `rx_deserializer` | 8:32 stage of the 16 lanes, capture of `mon_q` |
| `rx_prbs_checker` | self-synchronising PRBS7 check of one lane, with the slot masks |
| `rx_slot_lock` | slot lock, mask window and the slot in which the termination loads |
| `rx_error_counter` | error count of all lanes, and the error flag of the trainer |
| `rx_eye_trainer` | walk of `dly_code` below the walk limit and choice of the first complete eye |
| `rx_eye_monitor` | edge search with `mon_code` on the CK sampler's bit, the monitor's offset and the one-step moves of `dly_code` |
| `rx_delay_code` | a code that walks one step a word, and its thermometer lines |
| `rx_termination` | `term_en`, `term_pu`, `term_pd` and `term_ld` |

## Words

Every `rx_ck500` edge is also an `rx_ck2` edge. The word taken at a word-clock edge holds the four
bytes that `rx_q` delivered after the four `rx_ck2` edges before it, so byte 0 (bits 7:0, first in
time) is the byte that arrived together with `mon_q` one word earlier. Three bytes a lane are held
in `rx_ck2` flip-flops, and the fourth is taken from `rx_q` at the word-clock edge, which is also
the `rx_ck2` edge that would have captured it. The word leaves as `rx_payload` at once. The RX has
no word alignment to the TX, so a TX word can be split across two RX words.

`mon_q` is captured at the first `rx_ck2` edge after each word-clock edge, as is byte 0 of lane 0
of the next word, and at the next word-clock edge it is compared with bit 0 of that byte, the CK
sampler's bit.

## Checker

Each lane keeps its last four words (128 bits) and checks 32 of them a word, 44 to 75 bits behind
the newest bit. Every bit is predicted as b[n−6] xor b[n−7] of the received stream, so after a
one-bit slip the checker is back in step within 7 bits. The rules on zero runs are these:

| Zero run | While checking |
|---|---|
| 1 to 6 | ordinary PRBS, checked by the prediction |
| 7 to 31 | every bit of the run is an error |
| 32 to 44 (a slot run) | masked with the 7 bits after it, at any slot before lock and inside the predicted window after lock; elsewhere every bit is an error |
| over 44 | every bit is an error, and the lock is dropped with `lock_lost` |

A lone 1 read as 0 after PRBS7's six zeros makes a run of 12, which counts 12 errors plus two from
the prediction after it. A lane stuck at 0 counts every bit.

Runs are found with windows of 7, 32 and 45 zeros (built by doubling) and a cover of each window
back over the bits it contains, so no run is counted bit by bit. The checkers run only from 16
words after both `prbs_en` and `cal_done` are high, so that payload still in flight from the TX is
never checked, and they stop as soon as either falls.

`err_count` adds the errors of all lanes each word through three registers (errors, lane counts,
total), saturates at 2^32 − 1 and is cleared by `err_clear`.

## Slot lock

The lock is taken on the first slot run of any lane while the checkers run and no training is in
progress. From then on the lock counts 1024-word periods and predicts the slot, whatever the
payload. A later slot run is masked when it lies between 12 bits before and 56 bits after the start
S of the run that set the lock. A run starts up to 6 PRBS zeros ahead of the idle word and ends up
to 6 after it, and 6 bits of slip are allowed on top. While `prbs_en` is low nothing is checked,
so zero payload can neither drop nor move the lock.

Training drops the lock without raising `lock_lost`, so the whole walk is masked at any slot, and
the lock is taken again after training on the stream as it then is. `lock_lost` is sticky and is
cleared by `err_clear` or `train_start`.

## Termination

`term_en` follows `short_mode` (low in short mode). Until the slot lock has been held once, every
code change loads at once after `cal_done`, except during training, so the searched codes reach the
termination without waiting for traffic. After any RX reset the termination takes the codes from
the TX registers again as soon as it sees `cal_done`, whatever `code_toggle` reads, because after
a reset of the RX alone the toggle can read as it did before. A toggle that changes in the same
few words loads the codes once more. After that, a change waits for the predicted slot while
the lock is held and `update_en` is high. The load is aimed at bit S + 22 of the next period, which
lands 9 to 22 bits into the idle word. It is brought forward by `FRONT_LATENCY`, the `rx_ck2` cycles
from a byte's sampling to its arrival on `rx_q`. The constant is 3 and sits in `sastune_pkg`, where
the lane model takes it too. In silicon it is the latency of the demux and output flops of
`sastune_rx`, and it must match them to within about one cycle. `term_pu` and `term_pd` change one to four
`rx_ck2` cycles before `term_ld` rises, and stay until the next load.

## Eye trainer

`train_start` starts the trainer once `cal_done` is high and the override is off. It arrives as a
toggle in the same handshake copy as the walk limit (127 after a TX reset), and the first copy
after an RX reset only records the toggle. The trainer walks `dly_code` down to 0 and then up one
code at a time, never above the walk limit. After each step it waits 11 words and counts
errors of all lanes over the next 64 words in which the checkers run. The wait covers the 7 words
from a change of `dly_code` to the first error flag of bits sampled at the new code (thermometer
flip-flop, front end, 8:32 stage, the checker's 44 + 7 bits and two error registers), and then
the 4 words skipped in the sastune architecture (section Eye training), which also absorb a longer
front end. The trainer takes the first run
of error-free codes with a failing code on both sides and raises `train_done` with the run in
`eye_first` and `eye_last`. It never wraps: if the walk limit is reached without such a run, it
walks back to the code it started from and raises `train_fail`. Setting the override aborts a
training.

The trainer's centre is kept in quarter steps for the monitor loop. Each window also sums the bit
errors of all lanes, and of the two failing codes beside the run, the one that counted fewer
errors lies nearer its edge. When one side's count is under two thirds of the other's, the centre
moves a quarter step from (first + last) / 2 toward that side. The trainer then walks back one
step a word to the code nearest the centre, the upper one when the centre falls halfway.

## Clock stop

The watchdog runs on the TX word clock and watches the handshake that carries the RX's counts and
codes to the TX. A healthy RX delivers a copy every six or so word clocks. When none has arrived
for 32 word clocks, the watchdog resets the RX half for 4 word clocks. The reset is asserted at
once and clears the thermometer lines, so the delay line returns to setting 0, the clock runs
again, and the reset is released on the RX's own clock. If the RX was training when it stopped,
STATUS shows `train_fail` until the next `train_start`, and the walk limit drops to one below the
last `dly_code` received, which is the setting that stopped the clock or the one before. A time-out
also clears the override enable, since an override code that stopped the clock would stop it again.
Firmware then writes `train_start` again, and the new walk stays below the limit. The limit only
falls, and a TX reset sets it back to 127.

For example, with the RX clock stopping at setting 50 and a lane that never opens, the first walk
reaches setting 50, the watchdog fires 31 word clocks after the stop, the limit becomes 48, and
the second training ends in the eye at settings 14 to 45 with the termination on the calibrated
codes 29 and 36 (logic bench case `clock_stop` at tt on commit fb9173c, model, with the limit from
a run of the same case that printed it).

## Eye monitor

After a successful training, and while `track_en` is high and the override is off, the monitor
loop keeps `dly_code` in the middle of the eye. It measures the right edge and then the left edge,
again and again. At each code it counts how many of 64 comparisons between `mon_q` and the CK
sampler's decision disagree, and the code is outside the eye when half or more do. A code whose
first 16 comparisons all agree or all disagree is decided there with a count of 0 or 64, so the
search crosses the inside of the eye and the far outside quickly. A search starts at the last
code inside the edge found last (the first search at the trainer's `eye_first` or `eye_last`),
walks out from an inside code until the first code outside, or in from an outside code until the
first code inside. The edge is placed between those two codes, to the nearest quarter step, where
a straight line between their counts crosses 32. For example, an inside count of 8 and an outside
count of 56 put the edge half a step out from the inside code.

The monitor compares on the CK phase only, because the RX die's monitor sampler is clocked once a
word through its own gate on `mon_ck` and has no CKB phase. The trainer's errors come from both
samplers, so its centre is that of the pair, while the monitor's edges are those of CK alone. The
offset taken right after training (below) holds that difference along with the monitor line's own
delay, so CK and CKB are kept where training put them in the eye as long as their spacing does
not drift. Following a change in that spacing would need the monitor to compare both samplers in
turn, and that needs a CKB-phase monitor sampler in the die, which is not built.

The monitor's line is not the data line. Its gating, its own buffer and mismatch put its sampling
instant several ps away from CK at equal codes, so the loop never assumes matched lines. The first
right and left edges after training give the monitor's centre, and the loop keeps its difference
from the trainer's centre as the offset, together with the monitor's eye width at that moment.
`dly_code` stays where the trainer put it until then. After every later edge, the loop takes the
monitor's centre less the offset, scaled by the width now over the width at the offset, and moves
`dly_code` one step toward it whenever the two differ by half a step or more. A centre that falls
between two codes can make `dly_code` alternate between them, which keeps it within half a step of
the measured centre. The comparison uses products rather than a division: with the edges L and R
and the widths W and W0 in quarter steps, and the offset in eighths, `dly_code` moves up when
(L + R − 8 `dly_code`) W0 − offset W ≥ 4 W0, and down when it is −4 W0 or less. The searches use
the offset as taken to place CK on the monitor's codes, so that no search starts on CK's position
or walks across it.

The offset is scaled because the delay step changes with temperature, while the skew between the
lines and the eye's width stay fixed in time. With the monitor's line 10 ps late on the
`monitor_offset` parameters, the skew is 6.19 codes at 0 °C and 5.72 codes at 100 °C (worked out
from the parameter file's delay tables and condition shifts), and the eye's width in codes shrinks
in the same ratio. An offset held in codes would drift by half a step over that ramp.

For example, in logic bench case `monitor_offset` the trainer's eye ran from 36 to 69, code 35
counted 294 bit errors and code 70 counted 68, so the centre moved from 52.5 to 52.75 (211 quarter
steps) and the trainer walked to 53. The monitor's first edges came out at 27.5 and 65.75, 373
eighths together, which gave an offset of −49 eighths (−6.125 steps) at a width of 38.25 steps.
Figures from a run of that case at tt on the model, with the logic of commit 6391c09 and a print
of the trainer's counts and the monitor's registers added to the testbench for that run.

The first right edge after training moves the start of the first left search by as much as that
edge lies from the trainer's. The monitor's eye can sit several codes from the trainer's, and
without the move the first left search walks through them all, while the eye drifts before the
offset is taken.

Only words whose bit 0 differs from its neighbour on the side being searched are compared,
because a late or early monitor cannot disagree on any other word. Bit 0 of successive words steps
32 bits through the PRBS7, whose period of 127 is prime to 32, so 127 words visit each of its 64
transitions on a side once. Payload without transitions yields no comparisons, so the loop then
waits rather than walking to the ends of the range.

Rising temperature moves the eye toward lower settings, so an edge can leave the range. A search
that reaches code 0 or 127 still inside the eye, or that can't start because CK's position on the
monitor's codes is already there, takes that edge as the other edge less (or plus) the width
between the edges last found on both sides, and the loop keeps tracking on the edge it can still
see. The width starts as the trained one, half a step outside `eye_first` and `eye_last`. A width
change is not seen on one edge, so tracking is coarser there. `dly_code` may then rest at the end
of the range, and the monitor never moves it above the walk limit.

Each decision is registered before its edge is placed, and the step's two products are
registered a word before their compare, because the chain from the disagreement count through
the edge arithmetic to the edge registers took about 2.7 ns at the slow corner against the 2 ns
word clock (the kit's stock OpenROAD flow, one trial with the word clock related to the 2 GHz
clock). The search waits one word in state `EDGE` while the held decision is placed, so no search
starts from an edge that is not yet written, and `dly_code` moves three words after the edge
instead of one. A decision takes at least 16 comparisons, so the loop loses nothing by it.

When the loop is idle, `mon_code` walks toward `dly_code`. Each step of `mon_code` is followed by
6 words without comparisons, which cover its thermometer flip-flop, the front end and the compare
register.

## Delay codes and override

`dly_code` and `mon_code` each walk one step a word toward their target, and each of their 127
thermometer lines (`dly`, `mon_dly`) has its own flip-flop, so a step switches one load of the
delay line. While the override enable of DLY_CODE is set, the targets are the written codes, which
are reached one step a word, and the trainer and the monitor loop hold.

## Constants

| Name | Value | Where |
|---|---|---|
| `FRONT_LATENCY` | 3 `rx_ck2` cycles | `sastune_pkg` |
| `PRBS_HOLDOFF` | 16 words | `logic_rx` |
| `WINDOW_BEFORE`, `WINDOW_AFTER` | 12 and 56 bits around S | `rx_slot_lock` |
| `SLOT_MIDDLE` | S + 22 | `rx_slot_lock` |
| `PIPELINE_WORDS`, `SKIP_WORDS` | 7 and 4 words | `rx_eye_trainer` |
| `WINDOW_WORDS` | 64 words | `rx_eye_trainer` |
| `COMPARISONS`, `EARLY` | 64 and 16 | `rx_eye_monitor` |
| `SETTLE_WORDS` | 6 words | `rx_eye_monitor` |
| `TIMEOUT_WORDS`, `RESET_WORDS` | 32 and 4 TX word clocks | `rx_watchdog` |

## Results

The logic bench, `signoff sim signoff/sastune.toml logic --corner tt` on commit 6391c09, ran all
13 cases on the model with the hand-written parameter files and passed them all. The build, the
cases and the reset test took 207 CPU s, and the reset test found no unknown output.

| Case | Figure | Value | Limit |
|---|---|---|---|
| `clock_stop` | highest setting of the first walk | 50 (the stop) | |
| `clock_stop` | word clocks from the stop to `train_fail` | 31 | |
| `clock_stop` | highest setting of the second walk | 46 | below 50 |
| `clock_stop` | termination after the second training | 29 and 36, the calibrated codes | equal |
| `monitor_offset` | settings the eye moved over the ramp | 15 | |
| `monitor_offset` | worst distance of CK from the eye's middle | 0.737 steps | 1 step |
| `drift` | worst distance of CK from the eye's middle | 0.705 steps | 1 step |

The two tracking cases missed by up to 1.286 steps with edges at whole codes and the offset held
in codes (commit 2f86937). Runs of those two cases alone, each with one part of the present loop
taken out of commit 6391c09 (model, hand-written parameter files), show what each part is worth.

| Loop | `monitor_offset` | `drift` |
|---|---|---|
| as built | 0.737 steps | 0.705 steps |
| offset held in codes, not scaled by the width | 0.977 steps | 0.705 steps |
| trainer's centre at (first + last) / 2, not moved by the error counts | 1.047 steps (miss) | 0.822 steps |
