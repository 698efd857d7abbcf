Design review
=============

The plan was reviewed before any design work by readers who had only the
specification and the plan, each working concrete cases through it by
arithmetic. The plan was then fixed. A second reading of the fixed plan found
five more cases. Once the first lane ran, its schematic and benches were
reviewed with transistor runs, and the plan was revised a second time and read
again. These tables keep each finding with its failing case, its severity, the
fix (or the reason for none) and the test or run that covers it now. "Not built
yet" names the part that will cover it, and every such part stands in
``signoff/pending``. Where a row names a bench and a row of the project but no
figure, the figure is added once that bench has run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The RX clock path adds at least 1.5 UI (94 ps) of unmatched delay. Gates
       slow about 14% from 0 to 100 °C and 5% more on the supply step, so the
       sampling point walks about 18 ps, the whole half-width of a 0.6 UI eye.
     - blocks drift_errors
     - The trainer takes the first complete eye (smallest delay), the delay is
       tracked in the background, and the clock path is fitted at both supply
       and temperature ends.
     - The drift run of the model at every corner (rows drift_errors and
       drift_bits), which prints its smallest phase margin: no error in 1.249e8, 1.267e8 and 1.233e8 bits at tt, ss and ff, and
       smallest phase margins of 0.413, 0.369 and 0.424 UI (``model`` bench,
       model, clean-clone CI run). The
       eye monitor of S2 tracks the temperature part, and the CML line keeps
       the supply step to 0.053, 0.097 and 0.025 UI at tt, ss and ff
       (``delay`` bench, schematic).
   * - R2
     - Codes start at mid-code after reset and would step one LSB per 1024
       words, reaching code 40 at ss only after about 8,000 word clocks.
     - blocks cal_time and the drift rows
     - The reset search loads its codes into the driver and the termination at
       once, then asserts ``cal_done``. Slot steps are for tracking only.
     - Row cal_time on the model at every corner (64 word clocks,
       ``model`` bench), the logic bench's calibration case (codes loaded into
       the driver and the termination at once), and the cal bench, whose
       every trial is decided on the transistor replica by the RTL sequencer.
   * - R3
     - With the traces spread by ``rfactor`` and ``cfactor`` the long loss
       leaves its window at ss and ff, and pads in or out of the loss was
       unclear.
     - blocks the channel rows
     - The traces are the same at every corner, only ``pad_esd`` spreads, and
       losses are taken between 50 Ω ports with the pads excluded.
     - The ``channel`` bench at tt, ss and ff (rows channel_loss_long,
       channel_fext, channel_loss_short, channel_pulse).
   * - R4
     - The eye budget counted less ISI than its main cursor implies. With
       p0/H0 = 0.75 the eye at ss is about 133 mV against 130 mV.
     - margin of eye_height at ss
     - The eye is budgeted as H0·(2·p0/H0 − 1) minus crosstalk. The channel
       bench prints p0/H0 through pads, trace and termination at every corner.
       A one-tap FFE from a few driver segments is the named source of margin.
     - ``channel.p0_over_h0`` at every corner (0.951 at ss, 0.956 at tt, 0.960
       at ff, ``channel`` bench, schematic), and the lane's eye_height at ss
       (232 mV with both aggressors switching, ``lane`` bench, schematic).
   * - R5
     - With 128 fins a device the comparator pair's σ is 3.1 mV, and 3σ costs
       5.1 Ω at ff, 7.9 Ω with quantisation and replica mismatch, against
       ±7.5 Ω.
     - margin of the impedance rows
     - Each ``cal_cmp`` input device has about 200 fins, for a pair σ of
       2.6 mV or less.
     - The ``cal_cmp`` schematic's sizes (200-fin SLVT input devices, pair σ
       2.5 mV), and the calibration bench with 10 mismatch seeds at every
       corner and both temperature ends (rows pullup_impedance,
       pulldown_impedance, midpoint, mismatch_seeds), as T3.
   * - R6
     - At ff 64 codes span 1.51 UI, so a wrapping trainer joins the runs at
       both ends of the code range into one false eye.
     - blocks prbs_corners at ff
     - The trainer never wraps. It takes the first run of passing codes with
       failing codes on both sides.
     - The logic bench's ``split_eye`` case: settings 0 and 127 both pass on
       the model, and the trainer takes the complete eye between them, the
       same run that a sweep through the override register finds.
   * - R7
     - A checker re-seeded once per 1024 words reads a whole stretch of codes
       as failing after a one-bit slip, and a jump of the delay code can cut a
       clock pulse.
     - training margin
     - The checker is self-synchronising and the delay code walks one code at
       a time.
     - The logic bench's ``slip`` case: a 1 UI jump of the sampling instant
       during the walk, after which the trained eye matches the swept one, and
       a second slip after lock that costs no more than 7 bits a lane.
   * - R8
     - "More than 6 zeros is the slot" masks PRBS7's likeliest error, and a lane
       stuck at 0 reads clean.
     - blocks error counting
     - The slot is a run of at least 32 zeros locked to its 1024-word period.
       Other runs over 6 zeros are errors, and a run over 44 zeros outside a
       predicted slot drops the lock.
     - The logic bench's ``lone_one`` case (a lone 1 read as 0 counts 14
       errors, the 12 zeros and the two 1s after them that the
       self-synchronising checker then mispredicts, and the lock holds) and
       ``stuck_lane`` case (``lock_lost`` and 32 errors a word).
   * - R9
     - A code issued with the idle word reaches the legs 22 UI before the idle
       word reaches the pad, and at the 31/32 carry the PU array can be off
       for a 1.
     - margin, silicon errors
     - The driver code register loads at the serialiser latency after the idle
       word is issued, the RX applies its step at the predicted slot plus its
       pipeline latency, and the driver code moves only after a whole interval
       on one side.
     - The logic bench's ``update`` case (every driver code change at the pad
       inside the idle word, every termination load inside it at the
       samplers), and the drift run's code changes outside an idle word
       (none at any corner, ``model`` bench) with row drift_errors.
   * - R10
     - With loads spread by ``cfactor`` the step ratio ss/ff is 2.5, so 1.5 ps
       at ff becomes 0.060 UI at ss against 0.0625 UI.
     - margin of delay_step
     - Steps of about 1.25 ps at ff and 3.1 ps at ss.
     - The ``delay`` bench at tt, ss and ff (rows delay_range, delay_step,
       delay_monotonic). The loads are gate capacitance, which does not spread
       with ``cfactor``, so the ss to ff step ratio is about 1.35.
   * - R11
     - The model sampled at the clock edge, while a StrongARM decides 5 to
       10 ps after it at ss.
     - margin of the lane rows at ss
     - The aperture is fitted per corner from a data step swept against the
       clock, and the clock path with the channel-filtered clock.
     - The model bench fits the aperture per corner from a data step swept
       against the sampler's clock (3.73, 4.67 and 2.90 ps at tt, ss and
       ff, clean-clone CI run), and the lane runs on the
       delay setting that the logic trained on the model (row prbs_corners)
       with the model's eye compared with the transistors' (row
       model_agreement).
   * - R12
     - 1/16 UI waveforms for 16 lanes over 8 M bits take about 34 minutes a
       corner.
     - CI time, drift_bits
     - The drift run evaluates each lane only at its sampling instants and
       counts bits over all lanes.
     - The drift run evaluates every lane at its sampling instants only, in
       Verilator: 1.23e8 to 1.27e8 bits in about a minute of one core a corner
       (row drift_bits, ``model`` bench).

Second review
-------------

These cases were found by reading the fixed plan. Each held for the plan as
written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The trainer needs up to 1 UI plus the eye width of delay range to find a
       complete eye. At ff the plan's 64 codes span 1.26 UI, so a 0.6 to
       0.8 UI eye that starts just after code 0 leaves no complete eye inside
       the range.
     - At least 2 UI of range at ff without a coarser step at ss. Fixed in the
       first ``rx_delay``: gate-capacitance loads keep the ss to ff step ratio
       near 1.35, so 64 codes span 2.21 UI at ff with 0.051 UI steps at ss.
     - The project's own row delay_range_training (``delay.range_ui`` at ff,
       at least 2 UI), ``delay`` bench.
   * - S2
     - One TRACK_GAIN fitted at tt over-corrects ss by about 15 ps and
       under-corrects ff by about 10 ps, against a 5 ps budget. One replica
       LSB is worth about 9 ps, so the replica code is too coarse a sensor.
     - Track the delay with a third StrongARM used as an eye monitor, with its
       own delay, instead of the replica code.
     - The eye monitor loop in the logic (``rtl/rx_eye_monitor.sv``), the
       logic bench's ``drift`` case (``dly_code`` within one step of the eye's
       middle while the eye drifts 0.25 UI), and the drift run at every
       corner (rows drift_errors, drift_bits).
   * - S3
     - Two all-zero payload words drop the slot lock, and one can set a false
       slot, so codes step during live data.
     - Acquire the slot on PRBS after training, then count 1024-word periods on
       the forwarded clock and ignore zero runs while ``prbs_en`` is low.
     - The logic bench's ``zero_payload`` case: two all-zero payload words
       with ``prbs_en`` low after training neither drop nor move the lock, and
       no error follows.
   * - S4
     - Stepping the binary ``dly_code`` from 31 to 32 switches six bits whose
       skew can briefly select code 0, 96 ps away at ss, and cut a clock pulse.
     - Equal loads driven by a thermometer code, one flip-flop per load, and a
       transistor run that steps the code with the clock running.
     - The delay bench steps the thermometer code up and down with the clock
       running (project row delay_code_step), as T2, and the logic holds each
       line of ``dly`` and ``mon_dly`` in its own flip-flop.
   * - S5
     - A bit slip as the walk crosses an eye leaves the idle mask one bit off,
       so good codes read as failing and the trainer centres on a fragment.
     - Delay the checker by 44 bits, mask the whole zero run of an expected slot
       (or of any slot before lock) and the 7 bits after it, and reacquire the
       lock after training.
     - The logic bench's ``slip`` and ``known_edges`` cases (the checker runs
       44 bits behind and masks the whole slot run and the 7 bits after it).

Review of the first lane
------------------------

The first lane on transistors was reviewed through its netlists, schematics,
benches and tests. Short runs on copies of its blocks and a peak-distortion
calculation on the channel worked each case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The 5% supply step slows the RX clock path at once, and most of that
       path is the 32-stage CMOS delay line, whose fixed delay is larger than
       its range. The sampling point moves by more than half the eye at tt
       and at ss, faster than any tracking can follow.
     - blocks drift_errors
     - Most of the adjustable delay is set by resistors and capacitors in a
       CML line, the CMOS part of the path is kept short, and the step is
       budgeted at 0.12 UI at every corner. Temperature drift is tracked by
       the eye monitor (U4).
     - The delay bench's ``supply_step_ui`` at every corner (project row
       delay_supply_step, at most 0.12 UI): 0.053 UI at tt, 0.097 at ss and
       0.025 at ff (``delay`` bench on the CML line of 8 kΩ stages, schematic),
       met after five recorded attempts. The drift run steps the supply by 5%
       with the logic running on the model (rows drift_errors and
       drift_recovery): no error and no
       impedance outside 48.9 to 52.0 Ω at any corner, no time outside the
       window after the step (``model`` bench, model, clean-clone CI run).
   * - T2
     - Stepping the binary delay code from 31 to 32 with bit 5 late gives one
       short and one long clock period, and cuts a high pulse of the sampler
       clock.
     - margin, divider phase
     - A thermometer code, with one flip-flop for each line.
     - The delay bench's ``code_step_error_ui``, the largest period error
       while the code steps under a running clock, held to one step (project
       row delay_code_step): 0.027, 0.060 and 0.016 UI at tt, ss and ff
       (``delay`` bench, schematic).
   * - T3
     - The comparator for 3/4 VDD has an NMOS input pair, where a threshold
       shift of its latch moves the trip point far more than at 1/4 VDD. With
       mismatch the calibrated pull-up can leave the impedance window at ss
       and 100 °C.
     - blocks pullup_impedance
     - A PMOS input pair for the 3/4 VDD comparator.
     - The comparator offset bench, with each comparator's offset printed
       (rows cal_comparator_offset_high and _low, at most 2.6 mV sigma): the
       PMOS-input ``cal_cmp_p`` reads 1.51, 1.82 and 1.46 mV at tt, ss and ff,
       ``cal_cmp`` 1.73, 1.72 and 1.72 mV (``cal_offset`` bench, schematic).
       The cal bench over 10 seeds at every corner and both temperature ends
       (rows pullup_impedance, pulldown_impedance, midpoint, mismatch_seeds),
       worst pull-up 52.62 Ω and worst pull-down 53.11 Ω (``cal`` bench,
       schematic).
   * - T4
     - The code pins drive the leg enables directly. When a pull-down code
       carries from 31 to 32 in the idle word with bit 5 late, the far-end
       low level rises towards the receiver's threshold.
     - margin
     - A code register (``tx_code_reg``) at the driver, loaded on
       ``code_ld``, with each bit's buffer sized to its load.
     - The update bench's ``glitch_mv``, stepping both codes through the
       register in an idle word (project row update_glitch): 6.9, 3.4 and
       11.0 mV at tt, ss and ff, with the leg gates 3.9, 4.4 and 4.6 ps apart
       (row update_leg_skew, at most 5 ps; ``update`` bench on the merged
       design, schematic).
   * - T5
     - The bit check tries every lag, and the aggressor seeds give the
       victim's own sequence shifted, so bits taken from an aggressor align
       with no errors. The latency printed has the wrong sign and is never
       checked.
     - the lane's check can pass a wrong RX
     - Aggressors from other polynomials, and the received stream aligned
       only within the latency bound.
     - The measurement tests of the bit check, in which an aggressor's stream
       and a lag outside the bound must fail.
   * - T6
     - The lane switches its aggressors in step with the victim, their most
       favourable phase. Skewed by a fraction of a UI, they close the eye
       further.
     - eye figures are not worst case
     - The aggressor phase is the worst one found on the channel.
     - The lane, with the aggressors at the worst phase of the model's sweep
       over 1 UI at the corner (rows eye_height at ss and model_agreement, on
       the same pattern and phase in the model and the transistors).
   * - T7
     - The TX 8 GHz path gives unequal UIs at ss, more than the plan allows.
     - margin of eye_width
     - Rebalanced CK and CKB branches in ``tx_clkbuf``.
     - The txclock bench at every corner (project row tx_ui_asymmetry): 1.27,
       0.32 and 0.57 ps at tt, ss and ff (``txclock`` bench, schematic).
   * - T8
     - On a falling data edge at ss the pull-down turns on before the pull-up
       is off, and the pad's falling delay is longer than its rising delay.
     - margin, energy
     - Break before make in the pre-driver.
     - The txclock bench at every corner (project row predriver_overlap):
       gaps of 1.88, 2.25 and 1.13 ps at tt, ss and ff (``txclock`` bench,
       schematic).
   * - T9
     - The lane draws no mismatch, so the samplers' offset never enters any
       figure.
     - margin of errors at ss
     - Offsets drawn with a fixed seed in the lane, and over 10 seeds into the
       model.
     - The lane with mismatch on at its fixed seed, and the model's sampler
       and comparator offsets over 10 seeds at every corner (``model`` bench:
       sampler offset sigma 7.34, 7.55 and 7.28 mV at tt, ss and ff,
       clean-clone CI run).
   * - T10
     - The RX termination sits above 50 Ω at the calibrated codes at every
       corner, and one LSB low at ss moves it further.
     - margin of the impedance rows
     - Re-weighted half-strength legs in ``rx_term``.
     - The cal bench's ``termination_ohm`` at every corner (project row
       termination_impedance): 47.9 to 51.4 Ω over 10 seeds at the three
       corners and both temperature ends (``cal`` bench, schematic). It leaves
       50 ± 2 Ω at the crossed points where R and C spread against the
       transistors (up to 56.1 Ω).
   * - T11
     - On a fresh machine ``make test`` stops for want of pytest, and
       ``make lane`` runs for its whole length before it fails for want of
       the plot library. ``.ci/run`` installs into whichever ``python3`` comes
       first, which a distribution's own Python refuses.
     - a newcomer gets nothing
     - The Makefile makes the project's own Python environment from
       ``requirements.txt`` and puts it first on ``PATH`` for signoff. The
       measurement module loads the plot library when a bench starts.
     - ``.ci/run`` and a fresh clone with an empty ``HOME``, in which
       ``make test`` and ``make lane`` build the environment themselves.
   * - T12
     - The lane costs more CPU time a corner than CI can afford once 9 lanes
       run, most of it in the lane transient, a repeat of the whole delay
       walk and the kit flip-flops of the bench.
     - CI time once 9 lanes run
     - No repeat of the delay walk, the bench's kit flip-flops with their
       wiring nets merged, latency bounds near the measured ones, and a
       target of 15 minutes a corner.
     - The CPU seconds the lane prints at every corner. Still open: the two
       64-stage CML lines of the RX die raised the lane to about 3,100 CPU
       seconds a corner (``lane`` bench at two crossed points, schematic),
       and its transient at tt passed its 60-minute time-out in CI. With a
       2 ps largest step and a run length that follows the clock path's
       settling at the corner it took 1,711 to 1,824 CPU seconds at tt, ss
       and ff (``.ci/run`` on a clean clone, schematic), still over the
       15-minute target. The lane bench now repeats the model's block runs
       and fit before its transistor run, and takes 4,025, 3,905 and 4,042
       CPU seconds (clean-clone CI run of 8c8a01c). The block runs now go
       four at a time, which shortens the bench's wall time (the model
       bench took 14.8 minutes at tt with one other job's simulations on
       the machine) but not its CPU time, and in CI the whole run took
       104 minutes.
   * - T13
     - One test was a tautology, another took a silent code of 0/0 for a
       caught fault, and
       the ngspice abort patterns and exit-code check could be deleted with
       every test still passing.
     - a broken check passes
     - Tests on ngspice logs and decks captured in ``tests/cases``, and a
       stand-in ``ngspice`` with a clean log and a failing exit code.
     - ``tests/test_spicerun.py``. The four alternatives of the abort pattern
       that the captured logs exercise (an error word, "timestep too small",
       "simulation(s) aborted", "could not find"), the exit-code check and
       each truncation check of ``read_wrdata`` were removed in turn, and
       every removal failed at least one test. The other alternatives are
       kept for messages without an error word and have no captured log of
       their own. The captured logs also showed that the old pattern for an
       aborted simulation never matched ngspice's own "tran simulation(s)
       aborted".

Reading of the revised plan
---------------------------

The revised plan was read against the specification and the locked rows by one
reader who had no part in it, working cases by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With a CK/CKB swap, a setting with the swap passes exactly where the
       same setting without it passes, one UI later. A trainer walking both
       settings goes back in phase at the change and reads two eyes as one,
       centred near the late edge.
     - blocks drift_errors and prbs_corners at ff
     - No swap. The line alone reaches 1 UI plus the widest eye plus two
       steps at ff, with a 7-bit thermometer code.
     - The project row delay_range_training on the line's range: the CML
       line spans 2.02 UI at ff against 2 (``delay`` bench, schematic), a
       margin of only 0.024 UI. The logic bench's ``split_eye`` and
       ``known_edges`` cases train on a line with no swap.
   * - U2
     - Changing the swap on a live link glitches the swap mux, cuts a pulse
       into the dividers and puts the even and odd bits out of order.
     - every swapped setting unusable
     - No swap (as U1).
     - The project row delay_range_training on the line's range (as U1).
       The line has no swap.
   * - U3
     - A line of inverters with RC-set delay still has a gate delay in every
       stage, and 1 UI at ff takes several stages. On the supply step those
       gate delays alone move more than the 0.12 UI budget.
     - eats the supply-step budget
     - CML stages with resistor loads and a resistor-set tail. Every
       transistor delay in the path counts in the CMOS part of the budget.
     - The delay bench's ``supply_step_ui`` at every corner (project row
       delay_supply_step), met as T1. The CMOS part of the path is 27, 40
       and 20 ps at tt, ss and ff with slvt receiver and buffer, and the 64
       CML stages of 8 kΩ hold 351 ps of the 391 ps at setting 0 at ss.
   * - U4
     - At ss the timing budget is negative unless the temperature drift is
       tracked, and more so with 3σ of sampler offset.
     - blocks drift_errors at ss
     - An eye monitor (a third sampler with its own delay line, compared
       once a word with the data decision) in the blocks, the ports, the
       model, the logic bench and the lane.
     - The lane with the monitor's load on the data input at the monitor
       setting that the logic left on the model, and the drift run's phase
       margin at every corner (row drift_errors): 0.413, 0.369 and 0.424 UI at tt, ss and ff
       (``model`` bench, model, clean-clone CI run).
   * - U5
     - The checker and the demultiplexer run behind the sampler, so part of
       each count after a step was sampled at the previous setting. At the
       eye's left edge the first passing setting inherits errors, and the
       trained point sits half a step late, the way the supply step moves
       it.
     - half a step of bias, late side
     - Skip the first 4 words after each step.
     - The logic bench's ``known_edges`` case: with the eye's edges at
       settings 18 and 50, found first through the override register, the
       trainer settles at exactly 34 and EYE reads 18 and 50.

Review of the corners, logic and model landings
-----------------------------------------------

The landings of the corners, the logic and the model were read as a design
review, with short runs on copies of the RX die and the whole of CI rerun on a
clean clone. A reader with no part in it then read the revised plan (W1 to
W5). The figures below are from the schematic or the model as marked, each
with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A training walk that reaches the settings where the clock stops at ss
       also stops the RX word clock, and the RX logic hangs.
     - hazard on silicon
     - A coupler ahead of every fourth CML stage instead of every eighth, so
       that at most four DC-coupled stages amplify the pairs' offsets. In the
       logic, a watchdog in the TX half resets the RX half when no copy of
       the RX's values has arrived for 32 word clocks, ends the attempt in
       ``train_fail``, and keeps a walk limit one below the last
       ``dly_code`` it received, which it sends with the next
       ``train_start``.
     - The delay bench's ``stopped_settings`` under the lane's own draw
       (project row delay_stopped_settings): 0 at tt, ss and ff (``delay``
       bench, schematic). The logic bench's ``clock_stop`` case (model): the
       RX clock stops at setting 50, the attempt ends in ``train_fail``, the
       RX is reset and trains again to 29 below the limit.
   * - V2
     - Only the monitor's clock passes a NAND and an 8-fin driver, and its
       sampler clock runs 8.7 ps behind CK at equal settings. The monitor
       compares bit 0 only.
     - margin, drift run
     - ``rx_clkgate`` in front of every sampler, the monitor's with its
       enable and the others' tied high, and matched loads on ``mon_ck`` and
       ``mon_ckb``. The loop keeps the offset between the trainer's centre
       and its own from the first pair of edges after training, to a quarter
       step, and scales it by the monitor's eye width as the delay step
       changes with temperature. It compares on the CK phase only, because
       the die's monitor samples on CK only (X1).
     - ``monitor_offset_ps`` (project row delay_monitor_offset): 0.47, 0.62
       and 0.38 ps at tt, ss and ff (``delay`` bench, schematic, no
       mismatch). The logic bench's ``monitor_offset`` case with the
       monitor's line 10 ps off and the 0.43 UI drift: 0.737 steps against
       one (logic bench at tt on commit 6391c09, model) (W1).
       Comparing both samplers in turn is not built.
   * - V3
     - CKB sits 8 to 10 ps more than 1 UI after CK under the lane's draw.
     - margin
     - Each single-ended half of ``rx_clkbuf`` starts from an AC-coupled
       16-fin inverter whose input is biased through two RC sections from
       its own side's squared output, so each side's duty stays near the
       inverter's trip point whatever the duty of the line's output (X4). A
       first duty loop oscillated at ss and was dropped.
     - ``ckb_spacing_error_ps`` over the lane's draw and seeds 1 to 4 (project
       row delay_ckb_spacing): 1.36, 1.75 and 1.51 ps at tt, ss and ff
       against 2.5, met (``delay`` bench, schematic, clean-clone CI run of
       982f279). The lane's draw alone at setting 127: 0.07, -0.32 and
       0.34 ps.
   * - V4
     - The model trains on a clock path without the die's mismatch, so the
       trained setting samples the transistor lane late, most of all on CKB.
     - margin: about 4 ps left at ss
     - Mismatch drawn from the seed and each device's path below its die
       root. In the lane bench the fit walks the clock path with the RX die's
       own draw (seed 11), takes CKB's spacing after CK at every setting into
       the model (``ckb_skew``), and measures the CK sampler's offset and
       the CK, CKB and monitor samplers' apertures on the same draw. The
       monitor's line is taken equal to the data line, since it is not
       walked.
     - ``tests/test_mismatch.py`` (the same device gets the same offset in a
       lane-like and a block-like deck). The lane's ``sampling_offset`` row:
       0.023, 0.044 and 0.019 UI at tt, ss and ff against 0.1 (``lane``
       bench, schematic, clean-clone CI run of 2198293).
   * - V5
     - ``model_agreement`` compares eye heights each at its own best phase,
       so no timing error of the model can move it.
     - a row met by construction
     - Project row margin_agreement: the transistor margin at the die's CK
       and CKB instants against the model's margin at its own instants.
     - ``margin_error_pct`` in the lane bench and ``tests/test_sampling.py``:
       5.05, 8.93 and 3.24 % at tt, ss and ff against 20, met (``lane``
       bench, schematic, clean-clone CI run of 982f279). It had missed at
       ff with 21.52 % in the CI run of 2ea08e5, while the lane placed its
       aggressors off the fitted skew (V6).
   * - V6
     - The lane's aggressor skew came from the model's sweep at the model's
       sampling phase, near the most favourable skew.
     - eye figures are not worst case
     - The parameter file, the lane and the model's copy of the lane take
       the worst skew by peak distortion on the fitted pulses, with the best
       sampling phase at each skew. The lane first placed its aggressors
       from the crossing of a 0101 pattern at the TX pad, 2.7 to 4.7 ps
       before the lone bit's launch from which the fit measures the skew,
       so it ran 2.3 to 5.1 ps off that skew. It now takes the victim's
       launch through the forwarded clock at ``rxc_pad``, as the fit does.
     - The skew table that the model and lane benches print (eye against
       skew in 1/16 UI steps, best phase at each), at every corner. At tt the
       worst is 0.6875 UI, and 0.5 UI the most favourable. The lane bench
       prints the victim's launch phase it places the aggressors from, and
       ``tests/test_lane.py`` holds its sign and wrap. With it the lane's
       margin_agreement came to 5.05, 8.93 and 3.24 % at tt, ss and ff
       (lane bench on commit a0f306c, single runs, and the clean-clone CI
       run of 982f279 alike, schematic), against 18.89, 15.55 and
       21.52 % in the CI run of 2ea08e5.
   * - V7
     - Short mode changes only ``term_en``, while the model keeps the long
       channel and the terminated clock input.
     - short lane on codes from another channel
     - Not built yet: the short-channel lane and its fit.
     - The pending rows short_errors and short_bits.
   * - V8
     - With capacitive wire loads and kept codes the wire-load impedance rows
       cannot move, and the margins that can move were not rerun.
     - two rows that cannot fail
     - The ``wireloads`` bench prints the DC impedance at the kept codes and
       says that it cannot move, and reruns the pre-driver overlap, the
       update glitch and the leg-gate spread with the wires doubled, as
       project rows with the limits at normal loads.
     - Project rows wireloads_predriver_overlap, wireloads_update_glitch and
       wireloads_leg_skew, and ``doc/wireloads.md``. The leg-gate spread
       first missed with the wires doubled (9.51 and 14.36 ps at tt and ss
       against 5). The small segments' pre-drivers now have a floor on
       their enable path and the code register's buffers drive no wire
       from a 1-fin stage, which gave 1.876, 2.021 and 1.802 ps at tt, ss
       and ff (``wireloads`` bench on commit 6cdb922 at tt and ss and
       25cc8f8 at ff, schematic). The RX termination keeps the register it
       was trimmed against, as its own cell ``rx_code_reg``.
   * - V9
     - The lane-sized benches cost about 4,000 CPU s a corner, half of it a
       fit repeated in each.
     - blocks the remaining rows
     - Every run's CPU time is printed. The lane's fit leaves out the
       condition runs and the ten-seed offsets, the walk runs in one part,
       each condition holds three settings, and the lane deck holds the code
       registers at their code and has sources in place of the word flops.
       The cal bench decides each search step on the replica's Thevenin
       equivalent, with a 3 ps largest step, and takes its operating points
       from source stepping alone where that converges. The lane's sources
       set no breakpoints, the lane model is compiled in one piece, the
       clock-path decks damp the trapezoidal rule a little (``xmu``) so that
       the walk at ff no longer reruns at 1 ps, and the fit's pulse run
       leaves out the TX replica.
     - Each bench's printed ``cpu_s`` and profile and the project row
       cal_cpu_time. In the clean-clone CI run of 039c77d the lane printed
       1,166, 1,130 and 1,402 CPU s at tt, ss and ff, the wire-load bench
       1,300, 1,282 and 1,444 (budget 2,000), the delay bench 1,123, 1,024
       and 1,381 (budget 1,500) and the model bench 1,277, 1,093 and 1,531
       against 1,000, which stands in ``signoff/pending`` as
       model_cpu_time.
   * - W1
     - A truncated trainer centre kept for good, the monitor's dead band and
       its half-step midpoint add up to 2.5 steps.
     - sampling-offset row
     - Centres in quarter steps: the trainer's moved toward the failing code
       beside the eye with fewer bit errors, the monitor's from edges placed
       between the disagreement counts of two codes, and the offset scaled
       by the monitor's eye width. ``dly_code`` moves when its target is half
       a step away. The logic case runs with the 0.43 UI drift and judges CK
       against the moving centre.
     - The logic bench's ``drift`` and ``monitor_offset`` cases (model), with
       the monitor on the CK phase only: 0.705 and 0.737 steps against one
       (logic bench at tt on commit 6391c09). Edges at whole codes gave
       1.181 and 1.286, and three earlier loops passed neither both (failure
       notes).
   * - W2
     - The CPU targets could not be met in CI with only the kit flip-flops
       out of the lane deck.
     - blocks the remaining rows
     - Budgets set from the whole specification's arithmetic, each bench
       running only the block runs its own figures need.
     - As V9.
   * - W3
     - ``stopped_settings`` could not fail while each setting was held
       250 ps, because a stop takes nanoseconds to show.
     - a row that cannot fail
     - Setting 127 held 9 ns from start-up and again after walking into it
       over its last 16 settings, bisecting downward from it only where it
       stops.
     - The tests of ``missed_edges`` and ``first_stopping`` in
       ``tests/test_clock_mismatch.py`` and the runs of V1. No run stopped, so
       the bisection has not run on a simulation.
   * - W4
     - The trainer runs on the clock that stops, so its own bound never acts;
       after a TX-side reset the next training walks into the same setting,
       and the termination restarts at code 32.
     - hazard on silicon
     - The TX half's watchdog and walk limit (V1), and the termination
       reloads its calibrated codes after any RX reset.
     - The logic bench's ``clock_stop`` case: the termination codes equal
       the calibrated codes after the second training.
   * - W5
     - The lane's sampling instants added the aperture fitted for the model,
       so an aperture error could not show.
     - sampling-offset row
     - Each instant is the clock crossing at the sampler pin plus that die
       sampler's own aperture, measured on its own draw.
     - ``tests/test_sampling.py`` (a wrong aperture takes the offset past
       0.1 UI) and the lane's ``sampling_offset`` row.

Reading of the clock path and logic revision
--------------------------------------------

One reader who had no part in the revision of the clock path and the logic read
the specification, the plan and the changed circuits and RTL, and worked cases
with trial decks and Icarus runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The logic switched the monitor between the CK and CKB phases every
       other word, but the RX die's monitor samples on CK only, so in CKB
       words bit 0 was compared with bit 1 and both edge searches collapsed
       (the ``drift`` case with the model's monitor held to CK ended 9.68
       steps off).
     - tracking loop dead on silicon
     - The monitor compares on the CK phase only, as the die samples. A
       CKB-phase monitor in the die is not built.
     - The logic bench's ``drift`` and ``monitor_offset`` cases on the model,
       whose monitor now samples on CK only (both pass, see W1). A
       check that every output of the logic to the RX die is a port of
       ``sastune_rx`` is not built.
   * - X2
     - The delay range at ff fell to 1.988 UI against the 2 UI row with the
       couplers every fourth stage.
     - a row once met now fails
     - Unit capacitors from 0.46 to 0.47 fF.
     - The project row delay_range_training at ff.
   * - X3
     - The delay bench's walk into setting 127 aborted at ff on a time step
       too small at the 2 ps step.
     - a bench that cannot print
     - One retry of an aborted run at 1 ps.
     - The delay bench at ff.
   * - X4
     - At ss the CK to CKB spacing still moves over the last 2 ns of the 9 ns
       hold, so a draw can read as passing on a transient.
     - check unsound
     - Each first inverter of ``rx_clkbuf`` is now biased from its own
       side's squared output through two 20 kOhm RC sections, so the
       buffer takes most of the line's duty error off. The worst draw at
       ss (seed 1) read 1.67 ps over the last nanosecond of the hold
       (delay bench at ss on commit 4039941, schematic). A hold longer than
       9 ns was run on the previous bias only (49219ff, seed 1 at ss held
       14 ns in a trial deck, settling to 0.65 ps), not on this one.
     - The project row delay_ckb_spacing at every corner.
   * - X5
     - The 2.5 ps spacing row gives the RX alone the 0.04 UI duty share that
       the budget gives TX and RX together; the forwarded clock adds 0.48 to
       0.57 ps.
     - timing budget
     - Not split into two rows. With the RX spacing at 1.24, 1.67 and
       1.43 ps (delay bench on commit 4039941) and the forwarded clock's two
       UIs 0.30, 0.90 and 0.97 ps apart after the pre-driver resize
       (``txclock`` bench on commit e149796), both together come to 1.54,
       2.57 and 2.40 ps at tt, ss and ff if the TX difference adds in full,
       so ss is 0.07 ps over the 0.04 UI share on that sum. The TX
       serialiser takes its UIs from the same clock, which moves the data
       edges with the forwarded edges, and that share has not been
       simulated.
     - The project row delay_ckb_spacing (RX) and ``txclock``'s
       ``ui_asymmetry_ps`` (TX), each printed on its own.

Review of the sampling-instant, cost and wire-load landing
----------------------------------------------------------

The landing that placed the sampling instants, cut the benches' cost and reran
the wire loads was read with the logic bench run on copies of the logic, one
trial of the stock flow on ``sastune_logic`` and a clean-clone CI run. A later
reading of the revised plan added Z1 to Z5. Logic figures are from the logic
bench on the model at tt (hand-written parameter files), each with its commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The monitor's offset was fixed from an extrapolated left edge when
       the trained eye's left edge sat near code 0. On a cooling ramp from
       100 to 0 °C CK ended 2.24 steps from the eye's middle and 2.74 at
       worst, once the left edge came into range.
     - margin, drift run
     - An offset is taken only when an edge of the pair was found, and when
       both edges are first found the clipped edge's share is taken again
       from the edge as found, with that width as the scaling reference.
       The trainer moves its centre a quarter step toward a failing code
       only when that code counts under a third of the other side's errors
       (two thirds before), because a weaker ratio put the centre 0.42
       steps on the wrong side.
     - The logic bench's ``monitor_clipped`` case: 0.894 steps against one
       (commit 0574ad9). With another noise seed in a scratch build it read
       0.971, so its margin is under a tenth of a step. ``drift``,
       ``monitor_offset`` and ``monitor_scaling`` read 0.693, 0.764 and
       0.730 steps, as before the change.
   * - Y2
     - The clock-stop case passed with the walk limit taken out and with the
       termination reload taken out, and the offset case passed without the
       width scaling.
     - guards that no case can see
     - A case for each guard, and a deliberate test bug for each in
       ``tests/guards/``, which the logic tests apply to a copy.
     - ``tests/test_logic_guards.py``: without the walk limit
       ``tracking_stop`` walks to setting 27 and stops the clock again,
       without the reload the termination holds 32 and 32 against DRV_CODE
       30 and 37, and without the scaling ``monitor_scaling`` (monitor's
       line 25 ps late) ends 1.70 steps off against 0.73. All three fail
       as they must, none is a listed miss (pytest on commit 0574ad9).
   * - Y3
     - A clock stop while the monitor tracked reset the RX half with no
       flag, and the walk limit was lowered only during training and never
       raised.
     - silent reset, lost range
     - Every watchdog reset sets the sticky ``rx_reset`` (STATUS bit 6,
       write one to clear) and lowers the walk limit below the last
       answered setting (DLY_CODE bits 30 to 24). The RX's confirm of the
       next ``train_start`` renews the limit to 127.
     - The logic bench's ``tracking_stop`` case: the clock stops at tracked
       setting 27, STATUS shows ``rx_reset``, the limit reads 26, the
       termination holds the updated codes 30 and 37, the next training
       ends in ``train_fail`` at 26 with the clock running, and the limit
       then reads 127.
   * - Y4
     - A ``train_start`` written just after the watchdog's ``train_fail``
       was taken by the RX's handshake priming and lost.
     - hang
     - The TX holds the request until the RX confirms it (STATUS bit 7
       ``train_busy``) and sends it again after an RX reset. The first copy
       after an RX reset carries no walk limit from before the stop.
     - The logic bench's ``train_after_fail`` case: requests written 1 to 16
       word clocks after ``train_fail`` all end in ``train_done``, the
       slowest 3,605 word clocks after the write against 10,000. Its
       ``request_at_stop`` case stops the clock 0 to 11 word clocks after
       a write, and each request stops it once (twice at delay 7 before
       the walk-limit fix).
   * - Y5
     - The review table gave CKB spacing as pending and margin agreement as
       missed at ff, while both were met.
     - stale document
     - Rows V3 and V5 follow the clean-clone CI run of 982f279.
     - Rows V3 and V5 above.
   * - Y6
     - The plan said that the monitor compares the bits of both samplers,
       while it compares CK's only.
     - plan differs from the design
     - None in the design: the spacing row bounds CKB against CK + 1 UI at
       every corner with mismatch, and the plan now follows the design.
     - Project row delay_ckb_spacing at every corner (V3).
   * - Y7
     - Energy at tt rose from 0.952 to 1.018 pJ/bit with the clock gate and
       buffer, and no split by block is printed.
     - budget not visible
     - Not built yet: the energy split by block in the lane and short
       benches comes with the short channel.
     - Row energy_long (1.018 pJ/bit at tt against 1.5) until the split
       lands.
   * - Y8
     - The stock flow took about 38 minutes, 10,000 CPU s and 15 GB, and
       the eye monitor's edge arithmetic missed the 2 ns word clock by
       690 ps at the slow corner.
     - blocks the flow rows
     - A register stage in the monitor's edge arithmetic (the decision and
       its quarter steps, and the step's two products a word before their
       compare). ``flow/run.py`` drives the stock flow with both corners
       repaired and each die's clocks related at their ports. The flow's
       third run (commit 2451c53, 4 cores) routed 52,734 cells with no
       violation in 70 minutes, 13,357 CPU s and a 13.4 GB peak, and its
       slacks were -115.19 and 20.81 ps at the slow corner and 3.51 and
       7.65 ps at the fast one (OpenRCX parasitics). The edge arithmetic no
       longer appears among the misses. The slow setup misses at ``tx_d``,
       whose serialiser stage captures on falling ck2 (a die change), and
       on the RX byte and word clocks behind the hold buffers for a 140 ps
       skew between the two RX trees.
     - ``make flow``. The bench is not yet in the signoff configuration,
       because its cost passes what CI holds for it, and the five flow
       rows stand in ``signoff/pending`` with these figures.
   * - Z1
     - A utilisation above the placement density and a routing overflow
       both stop the stock flow with an error, which is a crash and not a
       catch.
     - the layout fault cannot be caught
     - The fault raises the layer adjustment in the project's copy of the
       routing set-up. The flow reuses synthesis, reruns from floorplan,
       bounds the congestion iterations (10) and takes the router's final
       overflow as ``violations`` before detailed routing.
     - Not caught yet: on a copy holding the routed run's build, the router
       dropped one clock net's non-default rule at a time and ran its
       iterations again after each (12 rounds, 896 s), then stopped on
       GRT-0116, and the bench exited 1. The bench now reads that stop as
       overflow (36,014) but was not rerun. ``fault_layout`` stands in
       ``signoff/pending``.
   * - Z2
     - CI did not fit 90 minutes with the flow, the short bench and the
       layout fault, and the ladder fault reran the model bench at every
       corner.
     - CI budget
     - The ladder fault fails the project row
       drift_impedance_high_typical (the drift run's highest impedance at
       tt alone), so it reruns the model bench once. The flow stays out of
       CI until its cost is cut.
     - ``.ci/run``'s printed CPU and wall time: 3,046 s and 18,429 CPU s in
       the clean-clone CI run of 21818a9, its faults check 390 s against
       814 s in that of 982f279. With the flow at its present cost CI
       would not fit 90 minutes.
   * - Z3
     - The supply-step figure holds only with the ``dly`` lines stepping
       with the RX die's supply, since each line's level sets its load
       switch's resistance.
     - documents
     - The README states that condition.
     - The delay bench's ``supply_low`` point steps the lines too.
