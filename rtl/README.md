# Logic

The logic (`sastune_logic`, SystemVerilog on the 500 MHz word clock) is not built yet, and stands in
`signoff/pending`. Until it exists, the lane bench finds the calibration codes by a binary search on
the transistor replica and chooses the delay code from transistor runs at its corner.

It will hold the calibration sequencer with its time-outs, the background update, the eye trainer,
the PRBS7 generator and self-synchronising checker, the 32:8 and 8:32 stages and the register block.
Beyond the plan, these rules apply:

- Delay tracking uses a third StrongARM on the data pad with its own delay as an eye monitor, not the
  replica code scaled by one TRACK_GAIN, because one gain can't serve ss, tt and ff and one replica
  LSB is worth about 9 ps of clock delay.
- The receiver acquires its slot lock on PRBS after training, then counts 1024-word periods on the
  forwarded clock and ignores zero runs while `prbs_en` is low, so that zero payload words can't drop
  or move the lock.
- The checker runs 44 bits behind the stream. Near each expected slot, and at any slot before lock,
  it masks the whole 32 to 44-zero run and the 7 bits after it, and the lock is acquired again after
  training, so that a bit slip during the walk can't leave the mask one bit off.
- The delay code changes one load at a time (thermometer code behind one flip-flop per load), so
  that no code step can select a far code for a moment and cut a clock pulse.
