# RX logic

`logic_rx` is the receiver's half of `sastune_logic`. It runs on the RX word clock (`rx_ck500`) and
the RX 2 GHz clock (`rx_ck2`), which are mesochronous with the TX clocks. It assembles each lane's
bytes into words, checks the PRBS7 of all 16 lanes, trains the sampling delay, keeps the delay
centred with the eye monitor afterwards, and loads the RX termination codes. The top synchronises
every TX-domain input into `rx_ck500` before it reaches this block.

| Module | Function |
|---|---|
| `rx_deserializer` | 8:32 stage of the 16 lanes, capture of `mon_q` |
| `rx_prbs_checker` | self-synchronising PRBS7 check of one lane, with the slot masks |
| `rx_slot_lock` | slot lock, mask window and the slot in which the termination loads |
| `rx_error_counter` | error count of all lanes, and the error flag of the trainer |
| `rx_eye_trainer` | walk of `dly_code` and choice of the first complete eye |
| `rx_eye_monitor` | edge search with `mon_code` and the one-step moves of `dly_code` |
| `rx_delay_code` | a code that walks one step a word, and its thermometer lines |
| `rx_termination` | `term_en`, `term_pu`, `term_pd` and `term_ld` |

## Words

Every `rx_ck500` edge is also an `rx_ck2` edge. The word taken at a word-clock edge holds the four
bytes that `rx_q` delivered after the four `rx_ck2` edges before it, so byte 0 (bits 7:0, first in
time) is the byte that arrived together with `mon_q` one word earlier. Three bytes a lane are held
in `rx_ck2` flip-flops, and the fourth is taken from `rx_q` at the word-clock edge, which is also
the `rx_ck2` edge that would have captured it. The word leaves as `rx_payload` at once. The RX has
no word alignment to the TX, so a TX word can be split across two RX words.

`mon_q` is captured at the first `rx_ck2` edge after each word-clock edge, as is bit 0 of lane 0
(byte 0 of the next word), and the two are compared at the next word-clock edge.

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
termination without waiting for traffic. After that, a change waits for the predicted slot while
the lock is held and `update_en` is high. The load is aimed at bit S + 22 of the next period, which
lands 9 to 22 bits into the idle word. It is brought forward by `FRONT_LATENCY`, the `rx_ck2` cycles
from a byte's sampling to its arrival on `rx_q`. The constant is 3 and sits in `sastune_pkg`, where
the lane model takes it too. In silicon it is the latency of the demux and output flops of
`sastune_rx`, and it must match them to within about one cycle. `term_pu` and `term_pd` change one to four
`rx_ck2` cycles before `term_ld` rises, and stay until the next load.

## Eye trainer

`train_start` starts the trainer once `cal_done` is high and the override is off. It walks
`dly_code` down to 0 and then up one code at a time. After each step it waits 11 words and counts
errors of all lanes over the next 64 words in which the checkers run. The wait covers the 7 words
from a change of `dly_code` to the first error flag of bits sampled at the new code (thermometer
flip-flop, front end, 8:32 stage, the checker's 44 + 7 bits and two error registers), and then
the 4 words skipped in the sastune architecture (section Eye training), which also absorb a longer
front end. The trainer takes the first run
of error-free codes with a failing code on both sides, walks back one step a word to
(first + last) / 2 and raises `train_done` with the run in `eye_first` and `eye_last`. It never
wraps: if code 127 is reached without such a run, it walks back to the code it started from and
raises `train_fail`. Setting the override aborts a training.

## Eye monitor

After a successful training, and while `track_en` is high and the override is off, the monitor
loop keeps `dly_code` in the middle of the eye. It searches the right edge and then the left edge,
again and again, and starts each search one code inside the edge found last. The first search
starts from the trainer's run. A code is outside the eye on the first disagreement between `mon_q`
and the data decision, and inside after 64 comparisons that agree. The search walks out from an
inside code until the first code outside, or in from an outside code until the first code inside.
After every edge, `dly_code` moves one step toward the edges' midpoint when the two are a step or
more apart. Each search starts one code inside the edge it looks for, so it takes one 64-word
comparison inside and usually one disagreement outside, and a drifting eye is followed within
about one step.

Only words whose bit 0 differs from its neighbour on the side being searched are compared (bit 1
for the right edge, the last bit of the previous word for the left), because a late or early
monitor cannot disagree on any other word. Bit 0 of successive words steps 32 bits through the
PRBS7, whose period of 127 is prime to 32, so 127 words visit each of its 64 transitions on a side
once. 64 comparisons therefore see the worst pattern, as the trainer's error-free count does. We
take one disagreement as the edge, because it is the same criterion as the trainer's. A single
disagreement from noise moves the midpoint by half a step. With the middle between two codes,
that can move `dly_code` one step across it, to half a step on the other side, and the next search
of the same edge restores the midpoint without a further move. Noise therefore makes `dly_code`
dither by one step at most and never wander. Payload without transitions yields no comparisons,
so the loop then waits rather than walking to the ends of the range.

Rising temperature moves the eye toward lower settings, so an edge can leave the range. A search
that reaches code 0 or 127 without a disagreement, or that can't start because `dly_code` is
already there, takes that edge as the other edge less (or plus) the trained width, `eye_last` −
`eye_first` + 2, and the loop keeps tracking on the edge it can still see. `dly_code` may then
rest at the end of the range.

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
| `COMPARISONS` | 64 | `rx_eye_monitor` |
| `SETTLE_WORDS` | 6 words | `rx_eye_monitor` |
