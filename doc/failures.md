# Design failures

Each note gives what failed, why, and what fixed it.

## Channel

**FEXT rejected by the loss measurement.** The loss function refused the far-end crosstalk transfer
because it is zero at 0 Hz. It now checks only the two grid points around the frequency it reports.

**Pulse check off by 2.1%.** The inverse FFT was cut at 100 GHz, where the coupled lines put a notch
in |S21| (23.8 dB down) that recovers above it, so the truncated spectrum rang. The reference now comes
from a bare-trace ac run up to 200 GHz with four times zero-padding.

**Coupling added loss.** Adding the two aggressors raised the victim's loss from 3.03 to 3.10 dB,
and a coupling coefficient of 0.118 gave only −30.9 dB of FEXT. The DC resistance was refitted to
5.18 Ω/mm and k set to 0.148, which also put the short trace at 1.10 dB with a whole number of
sections (18).

**Slow channel bench.** The first bench took 85 s a corner. The ac, FFT and transient decks were
split, the transient cut to 0.6 ns and its step raised to 0.5 ps.

## Driver, replica and comparators

**Comparator hysteresis.** The set-reset latch hung directly on the StrongARM outputs loaded them
according to its own state, so a ±1 mV input kept the old decision. Equal inverters between the
StrongARM and the latch removed it.

**Kickback offset at the replica.** The pad side (25 Ω) and the ladder side (750 Ω) of `cal_cmp`
saw unequal source impedances, so the 200-fin pair's kickback moved the threshold by more than
2.6 mV and code 31 read as above 3/4 VDD. Both inputs now see 750 Ω and 500 fF.

**Replica operating point.** The comparator tails float while `cal_ck` is low, and the operating
point took about 20 s of source stepping at tt and failed at some ff codes. A nodeset on the tails
and a 1 TΩ shunt on every node converge at every corner.

**Time step at `cal_ck`.** A 5 ps maximum step aborted with "timestep too small" on the clock edge;
2 ps works.

**Impedance sign.** The first `driver_impedance` took the supply current with the wrong sign, and its
own range check raised. The sign is fixed.

## RX clock path

**Operating point of the clock path.** The self-biased receiver holds every delay-line inverter at
its trip point, and the operating point did not converge. The delay bench starts from zero with
`uic`, which also exercises the receiver's settling at power-up.

**Clock lost at ss.** With 24 fins of varactor on some 2-fin nodes the swing shrank along the line
and the clock stopped at code 38. Each node now carries at most 16 fins.

**Low bits mis-weighted.** With c0 and c1 on the end nodes the c1 to c0 weight ratio was 2.35. The low
bits were moved to the middle of the line and c0 was split over an odd and an even node.

**Erratic steps after a code change.** The code lines kick the delay nodes, and the walk picked
disturbed edges, giving steps from −4 to +8 ps. The measurement now takes the last edge that arrives
within each code's window and measures the code-0 delay in sections shorter than one period.

**Range short at ff.** Sixteen stages within the 16-fin limit gave 1.10 UI at ff. The line has
thirty-two stages, at the cost of insertion delay (231 ps at ff, 411 ps at ss at code 0).

## TX serialiser

**Final mux captured too early.** The first `tx_mux2` retimed with flip-flops on a clock two inverters
behind CK, and at ss the data from the 4:2 stage settled only 12.6 ps before capture. A longer clock
delay moved the problem to the select window and gave up to 15 ps of data-dependent jitter at ss.
Plain latches on CK and CKB, each opening as its input is deselected (one input latched once, the
other twice), replaced the flip-flops.

**Kit flip-flops at the operating point.** The operating point of the serialiser with the kit's
extracted flip-flops went to NaN under gmin and source stepping. The kit netlist's 10 µΩ straps are
raised to 1 mΩ in the run-time copy, and the decks start from zero with reset held.

## RX samplers and demux

**Slow sampler output latch.** A NAND set-reset latch after the StrongARM took three gates for one
edge and two for the other, giving 36 to 49 ps clock-to-q at ss for a 10 mV input. A symmetric
driver latch with a keeper brought it to 27 ps, and 23 ps after the pair was widened.

**Demux race.** Every divided clock toggles on the same edge that changes the data feeding its demux.
The demux outputs, and the even sampler's output through a third sampler used as a retiming latch,
are now presented after rising CKB, half a cycle from the divider's edge.

**Sampler offset.** A 16-fin pair with a 4-fin latch gave 11.4 mV of input offset sigma, too much
for a 130 mV eye. A 32-fin pair and 8-fin latch gave 8.0 mV at tt (12 fixed seeds).
**Slow reference.** `rx_vref` was a 5 kΩ divider with 500 fF, a 1.25 ns time constant. Powered
up from zero with the lane, vref averaged 34 mV below mid-rail over a short run, because it was
still charging while the first words arrived. The divider is now 1 kΩ a side (250 ps).

## Lane

**Lane too slow to simulate.** The first lane deck had about 3,850 BSIM-CMG devices, 2,300 of them
in the three driver instances, because every binary weight was a set of copies of a unit segment
with its own pre-driver. A 7.65 ns run took 1,832 CPU seconds, about 15 s a bit. The legs and the
pre-driver now take a `weight` parameter that scales their fins and divides their resistors, with
one segment per bit, which leaves about 1,700 devices. Calibration fell from 10 to 14 minutes a
corner to under a minute.

**Operating point of the whole lane.** The DC operating point fails (a singular matrix in the delay
line, then "timestep too small") because the self-biased clock receivers hold their inverters at
the trip point. Every lane deck starts from zero with `uic`, as a power-up.

**Kit flip-flops in the bench.** The kit's extracted flip-flop would not load: the OSDI model
rejects `W=`, the cell's `PM_` wiring subcircuits were missing, and the 10 µΩ straps make the
operating point NaN. The run-time copy now brings the wiring subcircuits, drops `W` and raises
the straps to 1 mΩ.

**First bit placed a whole PRBS period late.** The lane placed its first bit from the pattern in the
last 48 UI, which fixes it only modulo the 127-bit period, so in a 228 UI run the first bit landed
8 ns late and only three words were compared. The first bit is now moved back by whole periods to
the one image that the TX latency allows (`measure.first_launch`).

**Energy window past the last point.** The energy window ended at the requested stop time, a few fs
after ngspice's last point, and the measurement refused it. The window now ends at the last
simulated point.

**Bit check passed an aggressor's stream.** The aggressors ran the victim's PRBS7 from other seeds,
which are shifted copies of it, and `align` tried every lag with 32 bits of overlap, so 152 bits
taken from an aggressor lined up with no error. The aggressors now run PRBS9 and PRBS15, and the
received words are aligned only at the lags that the RX latency bound allows (`measure.bit_check`).

**Clock-path windows too short at ss.** The lane's short runs of the RX clock path held each delay
setting for 6 periods of the 8 GHz clock and read the CK phase over the last 3. At ss the path from
pad to CK is longer than 3 periods, so some of the edges read still came from the previous setting,
spread 5.5 ps, and the bench stopped. Each setting is now held for 8 periods and read over the last 2.

**RX clock duty under mismatch.** With every FinFET drawing its offset from seed 11, the lane's
sampler clock CK is high for 49.8 ps of its 125 ps period at tt and 42.4 ps at ss, where the same
lane without mismatch gave 63.4 and 62.8 ps (lane bench, schematic). The delay setting is chosen
from separate clock-path runs, and ngspice draws the offsets in deck order, so those runs see other
offsets and centre neither sampler on the lane's own draw. The odd sampler (CKB) lands 1.8 ps (tt)
and 0.9 ps (ss) from the eye centre, but the even one (CK) lands 11.5 and 21.8 ps from it, which at
ss leaves it about 2 ps inside the 0.78 UI eye. The lane still compares 144 bits without error at
both corners. The fix belongs to the RX clock path (`rx_clkrx`, `rx_clkbuf`): its duty error under
mismatch must shrink, and a trainer working on the chip itself will split what is left between the
two samplers.

**Clock lost at the heaviest setting with mismatch at ss.** With every FinFET drawing its offset
from seed 11, the lane's coarse clock-path run at ss saw CK stop at setting 127: it toggled rail to
rail for about 1.2 ns after the step from setting 111, then settled at 77 mV (lane bench, ss,
schematic). The delay bench, which draws no mismatch, passes the clock at every setting there. The
4-fin CML pairs carry offsets that a DC-coupled run of 16 stages amplifies, as at the heaviest
settings without mismatch before the couplers went in. A trainer walks up from setting 0 and stops
at the first complete eye, about 2 UI into the range at ss, so the lane's stand-in now looks at the
lower half of the range first, like the trainer. The heaviest settings at ss with mismatch stay
open in `signoff/pending`.

**Too few bits at ss and 0 °C.** At the crossed point ss, 0 °C the lane compared only 104 bits,
all right, against the 127 of the row (lane bench, schematic). The CML clock path starts slowly
from power-up: its sampler clock first toggled 3.9 ns into the run and settled at 5.1 ns, and the
words before that were not compared. The run first lasted until a whole PRBS7 period had passed
after 5.5 ns. Its length now follows the clock path's settling at the corner (see the time-out
below), and the rerun at ss, 0 °C compared 144 bits without error, the clock settling at 5.11 ns
against the 5.61 ns allowed for (lane bench, schematic).

**Lane cost with the CML clock path.** The lane took about 3,100 CPU seconds at the two crossed
points, against 1,400 with the CMOS delay line, because the RX die now carries two 64-stage CML
lines with 127 switched units each (the data path's and the eye monitor's). The time-out of the
bench was raised to 100 minutes.

**Lane timed out in CI.** In the next CI run on a clean clone the tt lane transient passed its own
60-minute time-out, with the other benches running beside it. It ran at a 1 ps largest step, about
0.2 s of CPU a time point for 3,700 FinFETs, and until 5.5 ns plus a PRBS7 period at every corner.
Two changes cut it. The largest step is 2 ps: over the first 6 ns of the tt lane the sampler clock
edges moved 1.5 ps later (1.7 ps at most) and the data at the sampling instants at most 2.9 mV
against a 1 ps run, in two thirds of the time, while 5 ps stopped on a time step too small at
1.5 ns (scratch runs of the CI deck). The run length now follows the corner: the forwarded clock
reaches the RX pad once the clock driver's code register loads, so the bench takes its first edge
after the load from the TX timing run, adds the settling time of the clock-path run (from its
first pad edge to the first CK edge within 2 ps of its grid) and 1 ns of margin. A first version
took the pad's power-up swing for the first edge and allowed too little time. At ss, 0 °C the
lane's clock settled 0.50 ns later than the clock-path run predicts (5.11 against 4.61 ns), so
the margin is 1 ns. The fine clock-path run holds its first setting 6 ns, because at ss the clock path
still moved 2.2 ps after the 3.7 ns of the delay bench's first window.

**Eye opening read half a phase step off.** The folded eye's phase axis starts at the grid
column nearest the eye centre, while the centre itself is interpolated between columns, so an
opening read at an instant measured from the centre was up to half a step (0.25 ps at 128
phases) off. The eye now keeps the centre's place on its axis (`middle_ui`), and the opening
at a sampling instant is read there. A synthetic eye with a post-cursor of 0.2 and 30 ps edges
gives the analytic opening within 2 mV on both edges (unit test).

**Model margin below the die's at the trained setting.** The first lane run with the margin row
(tt, the model's one aperture standing in for both die samplers) printed 159.8 mV for the model
at its own instants against 233.9 mV for the transistors at theirs, an error of 31.7% against
20%. Both eyes agree in height (245.3 and 242.1 mV), but with the aggressors at 0.5 UI each is
open only 160 to 170 mV at its centre and about 240 mV some 12 ps later. The model samples 0.3 ps
before its centre and the die 7.0 ps (CK) and 14.9 ps (CKB) after its own, so the model's
timing error moves the margin by a third. The fix is in the model's clock path (the die's own
draw in the fit, `ckb_skew` and each sampler's aperture), not in the margin measurement.

## Driver code register

**Leg gates 8 to 12 ps apart behind a balanced register.** The first `tx_code_reg` had plain
tapered buffers at fanout 4. In the update bench at tt (schematic) the PD steps 31 to 32 and back
glitched the far end by 15.1 and 20.7 mV, with the six pull-down leg gates spread over 8.4 and
11.9 ps. The enables themselves were close, but `tx_predrv` turns a pull-down leg on through its
4-fin PMOS pair about 10 ps sooner than it turns it off through the 1-fin NMOS on `enb`. The bit
buffers are now skewed so that q rises about 10 ps after it would fall.

**Overcorrected skew.** Buffers skewed 3 to 1 made the enables rise 17 to 20 ps after they fell,
so in the 31 to 32 step all pull-down legs were off for about 10 ps and the far end rose by
40.8 mV (tt, schematic). The skew was brought down to about 10 ps and set bit by bit.

**Bit 5 slowed by its own buffer.** Raising the first inverter of bit 5 to speed it up loaded the
1-fin slave output of its flop, and q5 came later than before. The slave output inverter of every
flop is now 2/2 fins.

**Calibration search at ss and 0 °C.** At the crossed point ss, 0 °C, the replica transient of
the calibration search stopped at its initial time point ("timestep too small" on `cal_ck`) for the
trial codes PU 38, PD 48, so the update bench could not take its codes from the replica there. The
crossed-point run took its codes from an ideal-comparator search on the driver's own legs.

## Calibration with mismatch

All figures in this section come from the schematic netlists, run with `signoff sim
signoff/sastune.toml cal_offset` or `cal` at the corner named, or from the scratch runs named.

**3/4 VDD comparator offset.** With the NMOS-input `cal_cmp` on `cmp_hi`, the offset bench read
7.5 mV of offset sigma at ss over its 10 seeds, because at 3/4 VDD common mode the pair has no
gain ahead of the latch. The new `cal_cmp_p` has a PMOS pair. Its first cut (400-fin pair,
16-fin latch) still read about 3 mV: a 10 mV shift on one latch device moved the trip by 1.5 mV,
since the pair gains only about 6 before the latch takes over. The pair is now 800 fins and the
latch 192/128 fins, which gives 1.5 mV (tt) and 1.8 mV (ss).

**1/4 VDD comparator offset.** The 200-fin `cal_cmp` read 3.5 mV of sigma at ss over the same
seeds, more than the 2.6 mV budget, with its 16-fin latch adding about 1 mV. The pair is now 600
fins and the latch 128/48 fins (1.7 mV at tt and ss).

**Operating point at ss and 0 °C.** With the 1 TΩ shunt the operating point of the comparators
failed in the offset bench ("Transient op failed, timestep too small"), singular at internal
nodes of devices that are off while the floating tails settle. A 10 GΩ shunt (under 70 pA a node)
and nodesets on both tails converge at every corner in the offset bench. In the calibration
search one seed at tt and 100 °C still failed ("Transient op failed") until the comparators'
output latches, which hold either state while `cal_ck` is low, got nodesets as well.

**First decision after the operating point.** Deciding on the first `cal_ck` edge after the
operating point read 0.75 mV (3/4 VDD) and 1 mV (1/4 VDD) away from a decision that follows
another one, because the floating tail starts from its DC leakage balance instead of from the
previous cycle. Both benches decide on the second edge. A shortened first cycle (200 ps high)
halved the shift, and an operating point with `cal_ck` high failed to converge on some seeds.

**Slow calibration bench.** The search deck with the data driver and RX termination in it took
140 s a seed at tt, 23 minutes a point. The search now runs on the replica alone and the
measurement on the same replica followed by the driver and termination, so every replica device
keeps its draw (the bench compares nine of them between the two decks). That is 45 s a seed.

**Search operating point at ff and 0 °C with the new pre-driver.** Once the break-before-make
pre-driver was merged, the calibration search of seed 4 at ff and 0 °C stopped with "Transient op
failed, timestep too small" after the gmin and source stepping failed, with singular-matrix
warnings on the pre-driver's delayed-data nodes (cal bench, CI run on a clean clone). Starting
each trial from zero with uic converged, but it moved the codes: at ss the pull-down search ended
at codes 44 to 49 and 40.4 to 43.4 Ω against 38 to 41 before (cal bench, second CI run), because
the ladder's and the comparator inputs' 500 fF settle from zero too slowly for the second
`cal_ck` edge. The trials keep their operating point, and the search deck's node shunt is
lowered from 10 to 1 GΩ, which converged every trial of that seed (scratch rerun of its search
deck) and gave the same decisions at ss as before on another seed. The same 1 GΩ in the
measurement deck made its operating point fail at ff and 0 °C on seed 1 (cal bench, schematic),
so that deck keeps 10 GΩ.

**Search operating point at tt and 0 °C with KLU.** In the next CI run on a clean clone the
search of seed 2 at tt and 0 °C failed the same way at pull-down trial 36, after dynamic gmin,
true gmin and source stepping (cal bench, schematic). A scratch rerun of that search deck with a
100 MΩ shunt converged after stepping; the same deck with ngspice's own sparse solver in place of
KLU and the 1 GΩ shunt converged on every trial with no stepping at all, and found the same
pull-up code. The search deck, which holds only the replica, now uses the sparse solver; the
measurement deck keeps KLU.

**Calibration bench over its time-out in CI.** In the clean-clone CI run that followed, the
calibration bench at ff and 100 °C started 14 minutes after the others, with eight benches
and two scratch runs sharing the machine, and was stopped by its 20-minute time-out in the search
of seed 10; the other five points took 15 to 16.5 minutes. The time-out is now 45 minutes, the
delay bench's 90 and the lane's 120, with 90 minutes for each of their ngspice runs, because
these benches run side by side in CI.

**RX termination at mid-rail.** At the calibrated codes the half-weight legs read 54.2 Ω (tt),
54.6 Ω (ss) and 52.7 Ω (ff) without mismatch (scratch runs on `rx_term` alone), because each
leg's FinFET sees twice the drain voltage at mid-rail that it sees in the driver at 3/4 VDD. Bits
5 to 3 now weigh 17, 8.5 and 4.5, which read 50.9, 51.4 and 48.8 Ω in the same runs. With
mismatch (`cal` bench, 10 seeds at 0 and 100 °C) it reads 48.9 to 50.4 Ω at tt, 49.1 to 51.4 Ω
at ss and 47.9 to 50.0 Ω at ff, one ff seed 0.1 Ω under 48. The re-weighting holds only for the
split between FinFET and resistor that the corners give. With resistors 20% low at ss
(`--at rfactor=0.8 --at cfactor=0.8`) the legs lean more on their FinFETs and the termination
reads 54.4 to 56.1 Ω, and with resistors 20% high at ff 47.2 to 48.6 Ω. Both stay inside the
termination_impedance row (42.5 to 57.5 Ω); holding 50 ± 2 Ω there as well needs a termination
that is calibrated at mid-rail on its own.

**Calibration point over its CPU budget.** One point (tt, 0 °C) cost 617 CPU s on a busy machine
(`signoff sim signoff/sastune.toml cal --corner tt --at temp=0`, schematic), against 400 in CI. The
120 search trials took 496 s, about 4.1 s each, because every trial ran a 2.4 ns transient of the
whole `tx_cal` at a 2 ps step, in which the static replica (116 of 168 FinFETs) is evaluated at
every point. The ten measurement decks took 102 s, since they carried the replica and its
comparators, whose floating tails sent each of the six operating points into gmin stepping and
three of them on into source stepping. A larger maximum step is no way out, because at 10 and 20 ps
the trial aborted with "timestep too small" on the first `cal_ck` edge (scratch runs of one trial
deck). Each trial now takes the pad's Thevenin voltage and resistance from a DC sweep of the
replica alone and runs the transient on the comparators, ladder and filters with the pad behind
that source, and the measurement deck holds only the driver and termination. The same point then
cost 267 CPU s (search DC 70 s, search transients 134 s, measurement 42 s). Nine seeds found the
same codes, and their figures agree within 1.1 mΩ. On seed 7 the first pull-up trial (code 32)
decided the other way, so that seed found code 32 (49.30 Ω) in place of 31 (50.92 Ω). A bisection
of the pad's reference on both decks of that trial (scratch runs at tt and 0 °C) put the pad less
than 0.5 µV above the comparator's trip on the whole `tx_cal` and less than 0.5 µV below it with
the Thevenin source, whose comparator input differs by 0.2 µV. That trial is a tie far inside the
comparator's own noise, and either code is a valid outcome of the circuit. At ss and 100 °C the
bench before and after the change (the earlier bench run from a scratch copy) found the same codes
in every trial of all ten seeds, with figures within 1 mΩ, at 675 and 272 CPU s. At ff and 0 °C,
where the search's operating point once failed, every trial converged and the point cost 271 CPU s
(schematic).

**Operating point of the driver and termination after the pre-driver floors.** In the clean-clone
CI run of 039c77d the cal bench at ss and 0 °C stopped at seed 3, where the operating point of
the deck that measures the driver and termination at the found codes failed in gmin and source
stepping and then in the transient operating point (singular matrix at internal nodes of the
resized pre-drivers). That deck ran KLU with a 10 GΩ shunt. With a 1 GΩ shunt seed 3 converged
and seed 6 failed the same way (`signoff sim signoff/sastune.toml cal --corner ss`), while
ngspice's own sparse solver, which pivots on the values, converged on both with 10 GΩ and gave
the same impedances within 0.001 Ω. The deck now keeps that solver, as the comparator deck
already did, and the bench at ss met every row at both temperatures.

**Calibration point over its CPU budget in a slower CI run.** In the clean-clone CI run of ebbc8d2
the point at ff and 100 °C cost 401.4 CPU s against the 400 of the cal_cpu_time row, and the other
five points 309.8 to 340.2 s; in that of 6559cb6 the six points cost 379.4 to 410.6 s, two of them
over. The bench code was that of the clean-clone CI run of 21818a9, which met the row. In the later
runs the benches with earlier figures on record (logic, delay and model) cost about twice as many
CPU seconds, and the whole run took 34,540 and 35,420 CPU s against 18,429. In the run of ebbc8d2
the logic bench cost 430.8 CPU s against 228.5 in that of 21818a9, and the delay bench at tt 2,220
against 1,149 in that of 982f279, whose delay bench and circuits are the same. Nothing in the
calibration bench or the circuits it runs changed between these runs, so the rise came with the
runs' machine; the worst point sat 2.7% over its budget, and the row stood in `signoff/pending`
with these figures. Nothing else had been cut from the bench's cost since the Thevenin search above.
Repeated runs of one trial deck on an otherwise idle machine took between 0.94 and 1.75 s, so a
point's CPU seconds move by tens of percent with the machine alone.

The fix cuts each part of the bench. The search transient now runs at a 3 ps largest step in place
of 2 ps; over all 120 trials at tt and 0 °C the comparator inputs at the deciding edge moved by at
most 0.4 µV and one decision changed, the tie of seed 7 above (scratch reruns of that point's trial
decks), while 4 ps stopped one trial with "timestep too small". The replica sweep and the
measurement deck take their operating points from source stepping alone, which needs about 175 and
150 iterations where dynamic gmin stepping took about 500 and 760. Source stepping alone failed on
two replica sweeps of 720 (seed 8 at tt and 0 °C), and a sweep where it fails now reruns with gmin
stepping first; the bench prints how many did. Run side by side on the same machine, the bench
before and after cost 264.7 and 174.2 CPU s at tt and 0 °C (search sweeps 65.3 and 48.7 s, search
transients 125.8 and 92.4 s, measurement 54.6 and 14.5 s). All six points run at once gave 196.3 to
240.9 CPU s after; the bench before gave 288.9 s at tt and 0 °C run alone and 295.5 to 324.7 s at
the other five points run at once. At the six points the 60 searches found the same codes as before
except seed 7 at tt and 0 °C, which now finds the other code of its tie, 31 (50.92 Ω); the other
figures moved by at most 1 mΩ for the driver, 0.001 mV for the midpoint and 18 mΩ for the
termination (`signoff sim signoff/sastune.toml cal --corner C --at temp=T`, schematic).
In the clean-clone CI run of 8f3ebe4 the six points cost 150.2 to 206.8 CPU s, and only the point
at tt and 0 °C reran its two sweeps.

## RX clock path, CML line

**Supply nodes turned into parameters.** An instance line of about a hundred nodes or more makes
ngspice 45 read a node that shares its name with a parameter (`vdd`, which the corner header
defines) as the expression `{vdd}`, a new floating node. The first CML line ran from 0.15 V
instead of 0.7 V with no warning. `rx_delay` now takes `vdd` and `vss` first on its port line,
where the rewrite does not reach, and every testbench node that meets a long instance line has
a name that is not a parameter.

**Clock lost along 32 stages at ss.** With 32 stages of 6 kΩ and four 0.4 fF units each (the
feasibility line), every setting above about 96 stopped the clock at ss: each stage time constant
was near a third of the half period, so the swing fell stage by stage (±0.23 V after stage 0,
±0.12 V after stage 7 at setting 127, schematic trial run at ss). The line has 64 stages of
12 kΩ with two units each, which halves the switched load per stage at the same range.

**Last stages stuck at one level.** At the heaviest settings at ss the line amplified the small
duty error of the receiver like a DC offset, which grew stage by stage until the last stages sat
at one level (stage 31 at −0.227/+0.262 V and stage 63 stuck, 0.25 fF units, schematic trial run at
ss). AC couplers of 5 fF and 100 kΩ ahead of stages 16, 32 and 48 restore the swing about its mean.

**Last CML stage overloaded.** The CML-to-CMOS inverters first had 10 fF coupling capacitors and
2-fin inverters; the Miller load on the last stage cut its swing to about half at ss and the path
failed at the heaviest settings. They now have 3 fF and 1-fin inverters.

**Supply step over budget at ss.** The 5% supply step moves the pad to CK delay 0.172 UI at ss
against 0.12 (`signoff sim signoff/sastune.toml delay --corner ss`, schematic, middle setting 63,
601 ps): 4.7 ps in the receiver and CML-to-CMOS buffer (54 ps at ss) and about 6 ps in the
line, whose 64 stages still hold 475 ps of transistor and wire delay at setting 0. At tt it is
0.112 UI. Three attempts are recorded, all at ss on the schematic:

| Attempt | Line | Supply step at ss |
|---|---|---|
| 64 stages, 0.2 fF units, no couplers (trial run, setting 64) | 1.0 UI of range at ff, too little | 8.4 ps, 0.134 UI (receiver 1.4, line 4.3, buffer 2.7 ps) |
| 64 stages, 0.28 fF units, couplers (the bench run above) | 4.03 UI at ss | 10.7 ps, 0.172 UI |
| swing held fixed, then swing taken from vdd less a diode drop (trial runs, setting 64) | as above | line part 13.7 ps and 13.0 ps, worse than the ratiometric swing (about 6 ps) |

The swing stays at 3/7 of vdd. The step is open: less insertion in the line (fewer, faster
stages) is what remains, and it fights the range that the fast corner needs, because every
setting must still pass the clock at ss (0.35 fF units gave 2.2 UI at ff and stopped the clock at
ss, setting 127, in trial runs with 64 and with 80 stages).

**Crossed corners.** The delay bench was run once at four crossed points (`signoff sim
signoff/sastune.toml delay` with `--corner ss --at temp=0`, `--corner ff --at temp=100 --at
vdd=0.665`, `--corner ss --at rfactor=0.8 --at cfactor=0.8` and `--corner ff --at rfactor=1.2
--at cfactor=1.2`, schematic). The line passed the clock at every setting at each of them. The
supply step is worst at ss and 0 °C (0.190 UI, 8.0 ps of it in the CMOS periphery), and the
CK/CKB skew reaches 2.41 ps at ss with both spreads at 0.8, over the 2 ps budget. At ff with both
spreads at 1.2 the largest CK period error while stepping is 0.0625 UI, on its limit, against a
largest step of 0.037 UI: a unit switching while an edge crosses its stage adds a few ps.

**Range at ff and supply step at ss, fourth attempt.** Most of the corner spread of a delay step
is the passive spread itself. A unit adds about ln 2 times the load resistor times the capacitance
it switches in, and `rfactor` times `cfactor` is 1.44 at ss and 0.64 at ff, a ratio of 2.25. The
switch node adds the rest: an off unit still hangs in series with the 0.15 fF wire load of its
switch node and the switch drain, so a unit switches in only Cu²/(Cu + 0.2 fF), a larger share at
ss, where Cu is larger. For the 0.28 fF line this gives 0.78 ps a unit at ff and 2.1 ps at ss,
against 0.80 and 1.98 ps measured, so the pair and the switch add little. The range at ff can only
grow with the range at ss, and the stages at ss must then pass 8 GHz under a heavier load. We
lowered the load resistor to 8 kΩ and raised the unit to 0.46 fF: at ss and setting 127 a stage
has about the time constant of the old one, while its fixed load costs a third less delay. The
tails went to 3 fins for the higher current, the couplers to every eighth stage, each thermometer
line reaches its two switch gates through 200 kΩ, and the receiver and the CML-to-CMOS buffer went
from rvt and lvt to slvt. Trial decks of the delay bench's clock path held one setting for 4.5 ns
unless noted (schematic):

| Trial | Corner, setting | Result |
|---|---|---|
| 0.28 fF line, slvt receiver and buffer | ss, 63, supply step | 7.26 ps (0.116 UI), 1.6 ps of it in the CMOS part (4.7 ps with rvt and lvt) |
| 8 kΩ, 0.46 fF, couplers ahead of stages 16, 32 and 48 | ff, 127 | 372.1 ps |
| same | ss, 127 | no edge reached CK, stages 39 to 63 still settling |
| 8 kΩ, 0.46 fF, couplers every eighth stage | ff, 0 and 127 | 238.4 and 371.1 ps, 2.12 UI |
| same, 9 ns record | ss, 127 | 694.6 ps, ±0.21 V along the line, settled after 6.5 ns |
| same, slvt receiver and buffer | ss, 63, supply step | 6.59 ps (0.105 UI), 2.2 ps of it in the CMOS part |
| walk from setting 60 to 76, gate resistors 1 kΩ | ss | largest CK period error 6.53 ps (0.104 UI), at line 63 |
| same, 200 kΩ | ss | 3.40 ps (0.054 UI) |
| same, 500 kΩ | ss | 4.17 ps (0.067 UI) |
| mismatch of seed 11, 9 ns record | ss, 127 | CK stops |
| mismatch of seed 11 | ss, 0 | CK passes, 368.0 ps |

Line 63 loads the last stage, whose outputs feed the single-ended inverters of the CML-to-CMOS
buffer. Its switch gate kicks both outputs alike, which the CML stages reject and the inverters turn
into timing. The 200 kΩ gate resistors slow the kick, and 500 kΩ spread the unit over the next
edges and were worse again. The delay bench then ran on the line (`signoff sim
signoff/sastune.toml delay --corner C -j 1`, schematic) and met every row of the bench:

| Corner | Range | Largest step | Code step error | Supply step | Insertion (CMOS part) | Line current |
|---|---|---|---|---|---|---|
| tt | 3.55 UI | 0.032 UI | 0.034 UI | 0.062 UI | 287 ps (27 ps) | 2.44 mA |
| ss | 5.07 UI | 0.052 UI | 0.054 UI | 0.107 UI | 360 ps (40 ps) | 1.90 mA |
| ff | 2.12 UI | 0.025 UI | 0.029 UI | 0.034 UI | 230 ps (19 ps) | 3.23 mA |

The smallest steps at tt, ss and ff are 0.012, 0.006 and 0.006 UI, the line draws a third more than
at 12 kΩ, and the 0 to 100 °C drift at the middle setting grew to 0.35, 0.44 and 0.24 UI (from 0.30,
0.37 and 0.22), which the eye monitor tracks. With the mismatch of seed 11 the clock still stops at
ss at setting 127, as with the 0.28 fF line. Within eight DC-coupled stages the high time of the
clock grew from 53 ps after stage 23 to 91 ps of 125 after stage 31, and the replica's own offsets
left the line at 1.67 mA instead of 1.90.

**Clock at the heaviest setting with mismatch, fifth attempt.** Larger pairs shrink the offsets
that the eight DC-coupled stages amplify, but their gates load the line. With 8-fin pairs (and the
replica pair and the replica amplifier's pair at 8 fins) the clock passed at ss, setting 127, with
the mismatch of seed 11 (722.1 ps, 9 ns record, trial deck), but the delay bench at ff gave
1.987 UI of range against 2, with insertion up from 230 to 284 ps. With 6-fin pairs the clock
passed there too (703.3 ps, and 398.9 ps at setting 0), and the delay bench met every row of the
bench at the three corners (`signoff sim signoff/sastune.toml delay --corner C -j 1`, schematic):

| Corner | Range | Largest step | Code step error | Supply step | Insertion (CMOS part) | Line current |
|---|---|---|---|---|---|---|
| tt | 3.32 UI | 0.030 UI | 0.034 UI | 0.053 UI | 316 ps (27 ps) | 2.45 mA |
| ss | 4.66 UI | 0.049 UI | 0.054 UI | 0.097 UI | 391 ps (40 ps) | 1.92 mA |
| ff | 2.02 UI | 0.019 UI | 0.019 UI | 0.025 UI | 256 ps (20 ps) | 3.24 mA |

The range at ff holds its row by only 0.024 UI, against 0.12 UI with 4-fin pairs. The smallest steps
at tt, ss and ff are 0.012, 0.009 and 0.006 UI and the 0 to 100 °C drift 0.33, 0.43 and 0.23 UI. The
receiver, the buffer and their loads draw 0.23 mA at tt with slvt against 0.19 mA before (trial
deck, setting 0). The lane draws its offsets in another order, so one passing draw in the trial deck
does not close the heaviest settings with mismatch.

## TX clock and pre-driver

The figures below come from the schematic, printed by the `txclock` bench
(`signoff sim signoff/sastune.toml txclock --corner CORNER`), before and after the fixes.

**Forwarded clock UIs unequal.** With its inputs tied, `tx_mux2` toggles on the `ckb` pin alone,
pulling `yn` up through two 4-fin PMOS in series and down through two 4-fin NMOS. The PMOS pair
was slower, more so at ss, and `tx_clkbuf`'s `ck` output was high for less than half a period,
so the mux output's two UIs differed by 1.85 ps at tt, 3.93 ps at ss and 1.28 ps at ff. The
select-stage PMOS now have 5 fins, the `ck` output PMOS 10 and the `ckb` output 7/10 (PMOS/NMOS).
The mux output now differs by 0.14, 0.32 and 0.04 ps.

**Pad UIs unequal.** The driver's input buffer stretches the high UI (its first inverter has a
2-fin PMOS), so the pad's UIs differed by 7.68 ps at tt, 12.52 ps at ss and 5.61 ps at ff. The
buffer lies outside the pre-driver, so the pre-driver now delays the pull-up more than the
pull-down, by a PMOS-limited delay that grows at ss as the buffer's does. The pad now differs by
1.27, 0.19 and 0.57 ps.

**Pre-driver made before it broke.** The NAND and NOR moved their gates together, and a leg turns
on about 30% into its gate swing but off only about 70% into it. Both legs of a segment were on for
up to 13.95 ps at tt, 19.80 ps at ss and 11.79 ps at ff, on the falling edge. Sizing the gates
alone (fast leg turn-off, slow turn-on) still left the falling edge overlapping at ss.

**Interlock by the other gate fails between segments.** A first fix held each gate off until the
same segment's other gate had passed a sense inverter. It met within every segment at 63/63, but
at the calibrated codes a segment often has one leg enabled (at tt, 32/31, none has both), so its
gate never waits and its leg fights the other segments' legs at the pad. The keepers are now
released by din delayed through two inverters, which does not depend on the enables, and the bench
judges every enabled pull-up against every enabled pull-down at the calibrated codes. The worst
overlap is now −1.88 ps at tt, −2.25 ps at ss and −1.13 ps at ff (a gap). The delayed turn-on
slows the pad's rising edge: its 20 to 80% time at ss went from 8.90 to 13.87 ps, while the falling
edge went from 11.37 to 10.64 ps. With all three changes the lane at ss (`signoff sim
signoff/sastune.toml lane --corner ss`, schematic) has 0 errors in 152 bits, an eye 0.832 UI wide
(0.764 before) and 228.6 mV high (232.2 before), and 0.6465 pJ/bit.

**Clock buffer duty with R and C at −20% at ss.** At ss with `rfactor` and `cfactor` at 0.8
(`--at rfactor=0.8 --at cfactor=0.8`) the mux output's UIs differed by 6.28 ps. The duty error
started at the self-biased input inverter, whose 2-fin devices gave slow edges on `n1`, and the
following stages amplified it. A 3-fin input inverter brought it to 0.57 ps
(pad 1.12 ps).

**Replica operating point at ss, 0 °C.** At ss with `--at temp=0` the calibration search's replica
deck stops with "timestep too small" in its operating point at some codes, with the previous
pre-driver as with this one, so `txclock` cannot run there. The replica deck needs a
nodeset or a stepped start, as the full driver does.

**Range at ff with larger units.** The line gives 1.63 UI at ff, short of the 2 UI of
`delay_range_training`. We tried 0.35 fF units with the couplers moved to every eighth stage
(ahead of stages 8 to 56, values kept) and ran `signoff sim signoff/sastune.toml delay` at tt, ss
and ff on the schematic:

| Corner | Range | Largest step | Code step error | Supply step |
|---|---|---|---|---|
| tt | 3.61 UI | 0.034 UI | 0.038 UI | 0.120 UI |
| ss | 5.06 UI | 0.057 UI | 0.109 UI | 0.175 UI |
| ff | 2.19 UI | 0.020 UI | 0.021 UI | 0.069 UI |

The range was reached, and the clock passed at every setting, but the code step error at ss
went from 0.060 to 0.109 UI (6.8 ps against 3.9). The worst CK periods fall at settings 64 to
80, where the second units switch onto the first stages, and each is 2 to 3 ps longer than the
step taken there, so a unit switching while an edge crosses its stage costs more with the larger
unit. The cell was left at 0.28 fF with three couplers.

Before the bench, setting 127 was held in short decks at ss. With the 4.5 ns record of the
bench's static points no edge reached CK at 100 °C or at 0 °C (also with 0.34 fF units),
because stages 40 to 47 were still stuck while the coupler nodes settled. With a 10 ns record
the clock passed at both temperatures (804 and 783 ps), and at ss with rfactor and cfactor at
0.8 it passed within 4.5 ns (501 ps). The present line passes the 4.5 ns deck (727 ps).

## Logic

**STATUS flags driven twice.** The top assigned the synchronised RX flags back onto the
`train_done`, `train_fail`, `slot_lock` and `lock_lost` outputs, which `logic_rx` already drives,
so each had two drivers (Verilator lint). STATUS now reads the synchronised copies directly and
the outputs come from the RX half alone.

**cal_done ahead of the codes.** `cal_done` rose on the sequencer's last decision, one word clock
before the driver registers took the found codes and two before the code toggle flipped, so the
RX could see the flag ahead of the codes it announces (scratch testbench of the whole TX half).
`cal_done` and a search's `cal_fail` now rise on the edge that loads the driver's codes, and the
toggle flips on that same edge.

**Termination loaded after the idle word.** In the logic bench's update case the RX termination
took each of its four new codes 2.63 ns after the middle of the idle word at the samplers, so on
live bits (RTL with the lane model on the hand-written test parameters, `signoff sim
signoff/sastune.toml logic --corner tt` at commit 5361b91). The slot lock places the load
`FRONT_LATENCY` = 2 byte clocks ahead of the edge that delivers the idle word's middle on `rx_q`,
but the model delivers a byte 4.5 ns after taking it from `tx_d`, about six byte clocks after its
last sample, because its latency leaves room for 4 UI of phase offset and for the idle marks of
the next bytes. Open: the front-end latency has to be one stated number that the model keeps and
the logic uses, as `SER_LATENCY` is on the TX side.

**Monitor loop behind a drifting eye.** With the sampling phase ramped by 0.25 UI over 32 768
words after training, `dly_code` fell up to 1.45 steps behind the middle of the model's eye,
without errors (same run). The loop moves one step only when the edges' midpoint is more than one
step away, and it learns a new midpoint only after searching both edges, so the eye keeps moving
past the dead band before the next step. At the drift run's rate (the same ramp over 249 856
words, a scratch run of the case) the worst was still 1.19 steps. Open: a dead band of half a
step, or a shorter edge search.

**Front-end latency stated twice.** The fix of the late termination loads above is one constant,
`FRONT_LATENCY` = 3 `rx_ck2` cycles in `sastune_pkg`, which the slot lock uses and the lane model
keeps exactly. The model delivers a byte three edges after the last `rx_ck2` edge at or before its
first sample at setting 0, and stops at time 0 when its delay range would need more. Two cycles
are too few, because the last sample at setting 127 can fall up to 1.24 ns after that edge on the
fitted ss parameters (delay table from the schematic), which leaves 4.2 UI of room with three. With
it, the update case's four termination loads all fell inside the idle word, and the model
delivered each byte 2.18 ns after taking it from `tx_d` (logic bench at commit c00a777, hand-written
test parameters).

**Monitor edge lost at the end of the range.** In the drift run of the model on the hand-written
test parameters, `dly_code` stayed at 18 while the sampling phase drifted 0.29 UI, and with the
temperature drift of `delay_cond` doubled the run counted 129 142 errors. Rising temperature moves
the eye toward lower settings, the left edge's search reached code 0 without a disagreement, and the
loop then treated that edge as invalid and never moved `dly_code` again. Such an edge is now the
other edge less the trained width (`eye_last` − `eye_first` + 2), and the loop keeps tracking on
one edge. After the fix the drift run walked `dly_code` from 18 to 7 with 0 errors in 126 425 984
bits and a phase margin of 0.398 UI, and the doubled drift walked it to 0 with 0 errors and
0.400 UI (`lane_tb` drift runs of the RTL at commit c00a777).

**Monitor dead band over a step.** The lag behind a drifting eye noted above came mostly from the
dead band. `dly_code` moved only when the rounded midpoint was more than one step away, so it could
be almost two steps off before it moved. It now moves when the midpoint, kept in half steps, is a
step or more away. The drift case's worst offset fell from 1.45 to 0.911 steps without errors, and
a 500 µs run without drift held `dly_code` at its trained 53 in 240 of 244 samples and at 52 in the
rest, so noise makes it dither by one step and not wander (logic bench and a `lane_tb` run at
commit c00a777).

**Stuck-lane count off by one word.** The first stuck-lane check read ERR_COUNT 64 word clocks
apart and got 2 080 errors instead of 2 048. The count crosses to the TX word clock in snapshots,
so the window between two register reads covered 65 of the RX's words. The check now
starts and ends its window on a new snapshot and expects 32 errors for every word clock between
them.

**Retraining read the old train_fail.** In the first run of the logic bench's `clock_stop` case
(model, on `model_clock_stop.params`) the second training ended at once in "training failed" at
setting 0. The testbench's `train` task looked at `train_fail` before its first wait, and the
watchdog's `train_fail` clears only on the TX word clock after the `train_start` write. The
task now waits one TX word clock after the write before it looks, and the case passes.

**One-edge tracking at the bottom of the range.** The first runs of the `monitor_offset` case
(model, monitor's line 10 ps late, 0.43 UI drift) trained at setting 19. The monitor's left edge
then lies below code 0 on its own codes, so the loop tracked on the right edge alone, whose centre
moves in whole steps, and CK came 1.12 steps from the eye's middle. Taking the missing edge from
the monitor's own last width instead of the trained width did not change that run, because no
width had been measured on both sides. The case now places the eye so that the trainer takes the
one near setting 52 and both edges stay in range through the drift. One-edge tracking stays
coarser than tracking on both edges, and no case holds it to a step.

**Dead band of the monitor loop.** With the offset loop in place and `dly_code` moved to the
centre less the offset rounded half up, the `drift` case (model, nominal parameters) went from
0.911 steps on the previous commit to 1.113. The comparisons on both samplers double the time of
an edge, and the rounding keeps a whole step of dead band in the direction the eye drifts.
`dly_code` now moves whenever the two differ by half a step, which gave 0.954 steps.

**Quantisation left in the monitor offset.** With the eye in range, the `monitor_offset` case still
ends 1.088 steps from the eye's middle (logic bench of this branch at tt, model, word 38,559 of the
ramp, a listed miss). The offset keeps the trainer's centre error and the monitor's error at the
moment it was taken, each up to half a step, the monitor's present centre adds up to half a step
and `dly_code` half a step more, and the edge last found lags the drift by a few hundred words.
The worst seen is where the monitor's right edge was about to move. Open: a finer edge than the
first outside code (for example from the count of disagreements at the edge codes) or a
finer delay step near the trained setting.

**Alternate-phase comparison the die could not serve.** The monitor loop compared `mon_q` with
the CK sampler's bit and the CKB sampler's bit in alternate words, through a logic output
`mon_ckb` that chose the monitor's sampling phase, and only the lane model followed it. Reading
the RX die's netlist against the logic showed that the die's monitor sampler is clocked once a
word through its own gate on `mon_ck` and has no such input, so in the CKB words the logic
compared the die's bit 0 against bit 1 and both edge searches collapsed around the reference.
With the model's monitor held to CK, as on the die, the `drift` case ended 9.68 steps off the
eye's middle and the `monitor_offset` case 18.91 steps off with 14,876 errors counted (the logic
testbench at tt on commit ad4d6a9, model, with the model's monitor held to CK). The loop now compares
with the CK sampler's bit in every comparison word, `mon_ckb` is gone from the logic and the
model, and the trainer's centre of both samplers reaches the loop only through the offset taken
after training. Comparing both samplers in turn needs a CKB-phase monitor sampler in the die,
which is not built.

With CK alone the two tracking cases miss the step they are held to. The `drift` case ends
1.181 steps and the `monitor_offset` case 1.286 steps from the eye's middle at worst, with no
bit error in either (logic bench at tt on commit 2f86937, model, both listed misses). In the
`drift` trace, printed every 2048 words, CK is on the side the eye drifts away from at 13 of the
17 prints (−0.87 to +0.51 steps). Open: the finer edge noted under the quantisation of
the monitor offset above.

Before the monitor was held to CK, the `monitor_offset` case ended 1.088 steps from the eye's
middle (logic bench at tt on commit ad4d6a9, model, word 38,561 of the ramp, a listed miss). A trace of the monitor's edges in that run shows where it comes from. The
true middle less the monitor's centre, taken after every edge found, spans 5.23 to 6.92 steps over
the ramp, because each edge is the first outside code and the left edge also jumps back and forth
by one code from noise. At the worst point the left edge had just jumped back, the centre less the
offset asked for setting 44.5 while the middle was at 43.9, and `dly_code` went up to 45.

We tried three changes to the monitor and kept none of them, because each broke the `drift` case
or did not close the miss. The figures come from runs of the logic testbench, built the way the
bench builds it from commit ad4d6a9 with the change applied, of the `monitor_offset` and `drift`
cases only (model, hand-written parameter files).

| Change | `monitor_offset` | `drift` |
|---|---|---|
| none | 1.088 steps | 0.954 steps |
| `dly_code` moves only when the target is a whole step away | 0.987 steps | 1.113 steps (miss) |
| edge where half the 64 comparisons a phase disagree, interpolated to a quarter step between the codes either side, and the target rounded to the nearest code | 1.243 steps (miss) | 1.320 steps (miss) |
| as above, with a code that shows no disagreement in its first 16 comparisons a phase taken as inside with a count of 0 | 1.172 steps (miss) | 1.164 steps (miss) |

The dead band removes the jump at the worst point, but the `drift` case moves twice as fast and
needs the half-step alternation to follow. The interpolated edges do what they should. The true
middle less the monitor's centre then spans 5.68 to 6.33 steps in `monitor_offset` and 0.43 to
0.74 in `drift` (0.15 to 1.28 with first-outside edges, from the dead band run). The loss is in
the offset. Both codes of an edge now need a full window, so in `drift` the first pair of edges
after training ends 957 words into the ramp instead of 455, by which time the eye has moved
0.28 steps. In `monitor_offset` the pair ends at word 1,831 as before, but its right edge is
1,200 words older than its left. The offset came out 6.25 steps against a mean of 5.99 over the
ramp in `monitor_offset`, and 1.0 against 0.57 in `drift`. With `dly_code` up to half a step from any target, an offset
error above about 0.2 steps is enough to miss. The trainer's own centre error, up to half a step
(0.41 in `monitor_offset`), sits in the same offset, so a fix needs both a finer trainer centre
(for example from the error counts at the two failing codes beside the eye) and an offset that
does not take up the drift during its first sweep. Open, and the case stays a listed miss.

**Offset held in codes while the step changed (attempt four, kept).** The fourth loop took up
the two losses named above and found a third. The trainer now keeps its centre in quarter steps
and moves it a quarter toward the failing code beside the eye that counted fewer bit errors, when
that count is under two thirds of the other side's. The monitor counts the disagreements of 64
comparisons at every code and places each edge to a quarter step where a line between the last
inside count and the first outside count crosses 32, and a code whose first 16 comparisons all
agree or all disagree is decided there. The first right edge after training moves the start of
the first left search with it, so the first pair does not walk through the codes between the
monitor's eye and the trainer's. The third loss was in the offset itself. The delay step changes
with temperature, and on the `monitor_offset` parameters the 10 ps between the lines is 6.19
codes at 0 °C and 5.72 codes at 100 °C (worked out from the parameter file's delay tables and
condition shifts, not simulated), so an offset held in codes drifts by about half a step over the
ramp. The offset is now scaled by the monitor's eye width against its width when it was taken,
because the width in codes changes in the same ratio.

With all four, `drift` ended 0.705 steps and `monitor_offset` 0.737 steps from the eye's middle at
worst, with no bit error, and the other 11 cases passed (logic bench at tt on commit 6391c09,
model, 207 CPU s). Both cases left the listed misses. Runs of the two cases alone with one part
taken out (same commit, model) put the scaling at 0.24 steps of `monitor_offset` (0.977 without)
and the trainer's error counts at 0.31 (1.047, a miss) and 0.12 of `drift` (0.822). With the
model's noise seed changed to 0x1D872B41 and to 0x7A3C0E95 in two scratch builds of the same
commit, `drift` ended 0.763 and 0.702 steps and `monitor_offset` 0.702 and 0.793 steps off,
without errors, so the margin of about a quarter step is not one seed's luck.

**Monitor's edge arithmetic over a word clock.** One trial of the kit's stock OpenROAD flow on
`sastune_logic`, with each die's word clock related to its 2 GHz clock, found the worst path at
the slow corner after clock trees from the monitor's disagreement count through the edge
placement to `edge_left`, about 2.7 ns against the 2 ns word clock (−690 ps). The count, the
decision, the quarter-step compares, the edge sum, the move of the first left start and the width
all sat in one word. The decision and its quarter steps are now registered, and the edge is
placed and written in a word of its own (state `EDGE`) before the next search starts. The step's
two products are registered a word before their compare as well. The logic bench passed all 13
cases with it, `drift` at 0.693 and `monitor_offset` at 0.764 steps from the eye's middle (logic
bench at tt on the commit that added the stage, model, hand-written parameter files), against
0.705 and 0.737 on commit 23f351a before it. The flow was not rerun on this logic for this note.

**Monitor offset from a clipped edge.** On a cooling ramp from 100 to 0 °C with the trained eye
starting at setting 2 (logic bench case `monitor_clipped`, monitor's line 10 ps late), the
monitor's left edge lay below code 0 when the first pair of edges was taken, so the offset took
that edge from the right edge and the trainer's width (31 steps). When the left edge came into
range near word 33,000 of the ramp, the monitor's own width replaced the trainer's in the centre
and in the scaling, and CK went from 0.46 to 2.38 steps off the eye's middle and stayed 1.6 to 2.5
steps off to the end of the ramp, 2.74 at worst (the logic bench's testbench on the logic of commit
352d91a, model). The offset now takes the clipped edge's share again when both edges are first
found, moved by the trainer's width less the width found, and that width becomes the reference
of the scaling. In the same case, the prints of every 4,096th word then show CK at most 0.76
steps off from word 32,768 to the end of the ramp (logic bench at tt on the commit that made the
change, model).

The case then still missed by 1.377 steps at word 497, before the left edge came into range. A
trace of every edge and step of the first 36,000 words of the ramp (scratch copy of the
testbench with prints added, same logic, model) split those 1.377 steps into four parts. CK sat
at setting 16 against the eye's middle at 17.38. The trainer's centre (16.75) lay 0.42 steps below
CK's middle at training (17.17), the right edge that fixed the offset was 0.15 steps above that
edge's mean over the next 2,800 words, and the right edge found at word 217 was 0.30 steps below
its mean and the drift since, so the target came out at 16.5. That is exactly half a step from
17, and `dly_code` stepped down the last 0.5. On one edge the target moved with that edge's whole
noise and sat 0.33 to 0.88 steps below the eye's middle over the first 11,000 words (0.55 on
average), so every word where the target fell exactly between two codes and `dly_code`
alternated put CK more than a step off (nine more stretches, 1.02 to 1.20 steps, up to word
20,231). Once both edges were found the target sat 0.2 to 0.35 steps below the middle.

Three changes to the loop were tried on copies of that logic and not kept, because each only
traded the noise for lag (worst distance and the word it came at): a step only when the target
is more than half a step away (1.26 steps, word 5,323), on one edge only a step only when two
edges in a row ask for it (1.23 steps, word 10,535), and a clipped edge taken from the mean of the
last two found edges on the other side (1.20 steps, word 5,023). None moved `drift`,
`monitor_offset` or `monitor_scaling`. With the trainer's centre 0.42 steps off and half a step of
rounding, no loop on one edge has room left under one step.

The largest part is the trainer's. Its failing codes beside the eye counted 364 errors (printed by
a scratch copy of the trainer, code 1, 0.5 steps outside CK's edge) and 965 (code 33, 0.16 steps
outside), and a ratio of 0.38 was under the two thirds that moved the centre a quarter step toward
code 1, the wrong way. The threshold is now a third. The bench's other trained eyes keep their
quarter step (ratios 0.024 in `drift` and 0.23 in `monitor_offset` and `monitor_scaling`), and
`clock_stop`'s second training now walks back to setting 30 instead of 29 in the eye at 14 to 45,
which that case does not judge. The threshold lies between these cases of the model and is not a
measured property of the silicon. `monitor_clipped` then passes at 0.894 steps, word 3,536, where
the target sat at 17.5 and `dly_code` alternated between 17 and 18 (logic bench at tt on commit
0574ad9, model). `drift`, `monitor_offset` and `monitor_scaling` kept 0.693, 0.764 and 0.730 steps.
In scratch builds with the model's noise seed changed to 0x1D872B41, `monitor_clipped` ended 0.971
steps off (a right edge two quarter steps above its neighbours asked for 22.5 with the middle at
22.1) and `monitor_offset` 0.834 (ratio 0.27, the same centre under either threshold), so the
case's margin is under a tenth of a step and depends on the seed. That seed's training counted 347
and 990 errors, a ratio of 0.35, close to the threshold.

One change to the loop on top was tried and not kept: no step after a clipped edge, so that every
step on one edge uses the mean of the last two found edges. It gave 0.955 steps on the bench's
seed and 0.919 on seed 0x1D872B41 (scratch builds of commit 0574ad9 with the change, model). The
worst words were still ties between two codes, now held for a whole right search.

**Clock stop during tracking.** The watchdog lowered the walk limit only while the RX trained,
and a stop during tracking reset the RX and its termination with no flag in STATUS. Once lowered,
the limit never rose again. Every watchdog reset now sets the sticky `rx_reset` (STATUS bit 6,
write one to clear) and lowers the limit below the last answered setting, and the RX's confirm of
the next `train_start` renews it. In case `tracking_stop` the clock stops at the tracked setting
27, STATUS shows `rx_reset`, the limit reads 26, the termination holds the updated codes 30 and
37 although `code_toggle` read 0 at the reset, the training after it fails at setting 26 without
stopping the clock, and the limit then reads 127 (logic bench at tt on commits 67833d7 and
27cc004, model).

The first version of that case drifted the eye up until the monitor loop walked CK into the
model's stopping settings (50 and above). It never got there. The model's monitor line stops at
the same settings, so the right edge's search read stale decisions at code 50 and placed the edge
there, and after 0.6 UI of drift over 65,536 word clocks CK was 10.4 steps behind the eye's middle
at setting 41 (model, `model_clock_stop.params`). The case now lowers the model's stopping
settings to the tracked setting instead. Open: the walk limit bounds `dly_code` alone, and
`mon_code` can still walk into settings that stop the monitor's own line.

**Training request lost after a failure.** The RX primed its training handshake on the first copy
after a reset, and that copy also carried any toggle of `train_start` written around the reset,
so such a request was taken as the priming and lost. Training then showed neither `train_done`
nor `train_fail`. `train_start` is now a request level that the TX holds until the RX's confirm
comes back (a four-phase handshake), so a request that meets an RX reset is taken after it. In
case `train_after_fail` a request written 1 to 16 word clocks after each watchdog `train_fail`
ended in `train_done` all 16 times, the slowest 3,605 word clocks after its write (logic bench at
tt on commit 27cc004, model). On the logic of commit 352d91a with the same testbench, the request
written one word clock after `train_fail` ended in neither flag within 10,000 word clocks.

**Stale training copy after a stop.** The handshake that carries the training request and the
walk limit takes a new snapshot on the TX side each time the last copy is acknowledged. A
snapshot taken just before the RX clock stopped waits through the stop and is the first copy the
RX gets after its reset, with the walk limit from before the stop. In case `request_at_stop`,
with the clock stopped at the tracked setting 29 seven word clocks after a `train_start` write,
the RX took the request from that copy with the limit 127 and its training walked into setting
29 again, a second stop (the logic bench's testbench on the logic of commit 67833d7, model). The
first copy after an RX reset is no longer used. The TX still holds the request, so the next
copy brings it with the lowered limit, and with that change the clock stopped once at each of the
12 delays from 0 to 11 word clocks.

**Guards that no case could see.** The `clock_stop` case passed with the walk limit taken out,
because its second training closes its eye below the stopping settings, and with the
termination's reload after a reset taken out, because that reset falls while `code_toggle` reads 1.
`monitor_offset` passed without the width scaling (0.977 steps). `tracking_stop` covers the first
two, since its new training meets an eye that runs into the stopping settings and its reset falls
after one driver update. `monitor_scaling` puts the monitor's line 25 ps late, so its offset is
about 15 steps, and misses at 1.70 steps without the scaling against 0.73 with it. The logic tests
apply each guard's patch from `tests/guards/` to a copy and run that case, and all three failed as
they must (pytest on commit 27cc004, model).

## Lane model

**Noise frozen at 8.6 sigma.** The first model erred at settings that its own peak-distortion eye
called open by 47 mV (setting 30 of the hand-written test parameters, `lane_tb` with a
stand-in for the logic). Verilator 5.046 had turned the generator's state, a module variable that
reached the package's generator only as an `inout` argument, into a local of each evaluation, so
every draw started from zero: the jitter was a constant 4.3 ps on every other sample. The state
is now updated only by plain assignments from pure functions, and the errors of a fixed-setting
sweep sit at the eye's edges (0.823 and 1.742 UI), within the stated noise and jitter.

**Two aggressors counted as none.** `wave_tb` added the two aggressors' bits as 1-bit
comparisons, whose sum is 1 bit wide, so two 1s gave 0 and the waveform was 16 mV off a numpy
pulse sum. Each aggressor now adds its own pulse, and the test compares the waveform with the sum
to 2 µV.

## Lane model fit

**Slow pulse run.** The first pulse run of the transistor TX die carried the aggressor's pulse
and step as well and ran 9.8 ns at a 1 ps step: 662 s at tt. The aggressor now runs in its own
deck of passives and the RX input load (13 s), the TX run stops 1 ns after the step and takes
the lane's 2 ps step, which moved the normalised pulse by at most 0.009 and the clock phase by
0.1 ps at tt (297 s).

**Echoed bisection tries.** ngspice echoes a vector with six significant digits, so a sampler
offset try of 10.15625 mV came back as 10.1563 mV and the replay's check that every try halves
its bracket failed. The bisections in the fit run on whole units of the span over 2^n and the
replay scales them, so every echoed try is exact.

**Rise time of one step.** The edge of the far-end step was first taken with the measurement that
averages rising and falling edges, which raises on a window with no falling edge. A separate
measurement takes the first rise through 20% and 80% of the given levels.

**Model swing a quarter high.** The first parameter files gave the model a swing of 342 mV at tt
against 276 mV in the transistor pulse run (323 against 264 at ss, 355 against 287 at ff, `model`
bench), because the level equations put the driver straight against the termination and the
trace has about 26 Ω of DC resistance between the pads. The pulse is normalised by the
transistors' own swing, so the model's eye was a quarter too large. The fit now writes the
series resistance that makes the two swings equal (`series_ohm`, 22 to 24 Ω), and the model puts
it in series with each side of the driver.

**Impedance window opened before the codes reached the pad.** At ss and ff the drift run's lowest
and highest impedance were the code-32 values at 0 °C (39.2 and 60.4 Ω), because the window
opened on the word clock with `cal_done` high and the found codes reach the pad SER_LATENCY byte
clocks later. The window now opens four word clocks after `cal_done`.

**A planted fault that crashed the fit.** The first model-row fault (the ladder's top resistor
at 1.5k, which puts the pull-up near 100 Ω) stopped the fit twice before any row was measured:
first on the lone bit's width, taken at mid-rail while the pad's own levels no longer straddled
it evenly, then in the aperture bisection, whose data step ran between the far end's levels,
which no longer crossed the sampler's reference. A crash catches nothing. The width is now taken
at the pad's own 50% level, the aperture's step is centred on mid-rail with the far end's swing,
the drift run counts bits from the end of training also when training fails, and the fault is
the same slip at 1.2k, which leaves the lane running on a 67 Ω pull-up.

**Trained setting late in the transistor eye.** The lane on the logic's codes had no error at
any corner, but its sampling instants sat after the transistor eye's centre by 7.0 ps (CK) and
14.9 ps (CKB) at tt, 12.9 and 22.6 ps at ss and 2.4 and 9.7 ps at ff (clean-clone CI run of
b49f6ba, schematic), against a half-eye of about 27 ps at ss. The model centres on its own eye,
so the offset is the model's timing against the transistors': it samples CKB exactly 1 UI after
CK, where the transistor CKB comes 8 to 10 ps later, and it takes the clock path's delay from a
bench source at the pad rather than from the forwarded clock through the trace. Open: fit the
CK to CKB spacing into the model and check the clock path's delay with the forwarded clock.

**Duty error of the delay line under mismatch.** Runs of the lane's two dies in the lane's
order under its mismatch seed 11, with the forwarded clock running and the delay held at
settings 0, 32, 64, 96 and 127 (a trial fit that runs them, with `signoff sim` of the model bench
at tt and of the lane bench at ss; the trial is not in the repository yet), found the cause of
the late CKB. The output of `rx_delay` carried a 33 mV differential offset that stretched the
clock's high phase by 8 ps, so CKB rose 8.0 ps more than 1 UI after CK at tt, against 0.2 ps
with no mismatch, while the receiver kept its duty within 0.5 ps. The effect grows with the load
on the line, 7.0 to 9.7 ps on CKB and 3.0 to 13.2 ps on CK between settings 0 and 127 at tt, and
at ss the same draw stops the clock at settings 96 and 127. A deck of the clock path alone with
seed 11 had shown none of this, because ngspice draws the offsets in the order of the devices in
the deck, so that deck drew another die. Giving the model the die's CK shift and CKB spacing
moved the lane at ss to 3.4 ps (CK) and 13.2 ps (CKB) after the eye centre, with no error
(schematic), but
the run costs about 20 minutes of one core in every fit. Open: the duty error is several times
the 0.04 UI that the timing budget gives both dies' duty cycle, and one delay code can at best
split it between the samplers, so the fix belongs in the line's output stage (offset or duty
correction), not in the model.

## Mismatch draw

**Offsets drawn in deck order.** The `mismatch_vt` function once called `agauss`, which draws
every offset from one generator in the order of the devices in the deck, so a block bench with
seed 11 drew another die than the lane with the same seed (see the duty error of the delay line
above). Each FinFET that carries `delvtrand` now gets its offset from an `alter` line ahead of
the analysis. The offset is `vt_sigma_fin` over the root of the device's fins times a normal
drawn from the seed and the device's path below its die root, for example
`rx/xdelay.npair_p[63]` both in the lane (under `xrx`) and in a bench that places the delay line
at its top level with the root `rx`. A pre-pass of ngspice with `listing e` on the same deck
gives every device's path. Figures of runs made before this change come from the deck-order draw
(at tt the `cal_offset` bench now reads 1.375 and 1.670 mV of sigma, against 1.51 and 1.73 mV
before, both schematic).

## RX termination code step

**Update bench stopped at its stop time.** The first update bench with the termination's six
loads after the driver's stopped with "timestep too small" at its very last time point, at two
stop times (tt). Rerun to 14.7 ns, ngspice gave up at time 1.47e-08 with a step of 1.25e-24 s
(trouble with node `vcd5#branch`), after writing every row up to the stop time, and the time
points there sat on the 1 ps grid of the maximum step. The same deck with its stop time moved to
14.7002 ns ran through (scratch rerun, tt). The bench now runs 0.2 ps past the end of its last
window and checks that the data reach that end.

**Legs of the termination switching at unequal speeds.** With every leg gate driven by a 2-fin
code gate, the gates of a 31/32 step crossed VDD/2 over 49 to 106 ps and the RX pad glitched by
42.1 and 38.9 mV on the PD steps and 138.0 and 59.2 mV on the PU steps (scratch rerun of the
update deck, tt, schematic). Gate drivers sized with their legs (a NAND and one or two inverters,
every stage about 17, 8.5, 4.5, 2, 1 and 2 times the bit 1 sizes) brought the gates within 4.7
to 7.0 ps, but the glitches stayed at 31.8 to 74.9 mV in the same deck. The pad dipped while the
gates were still mid-swing, because near VDD/2 both the legs turning on and those turning off
conduct little. Ideal gate ramps on the legs alone showed the lead that the legs turning on need:
about 2 ps at 10 ps edges and 3.5 ps at 16 ps edges, with 15 to 20 mV more glitch for every
picosecond off that lead (scratch decks, tt).

**Make-before-break from a delayed copy of the code.** Turning each leg on from the code and off
from a copy delayed by two inverters (an OAI gate ahead of the buffers) loaded each register
output with three stages scaled to the leg, about 200 fins on bit 5. The register's rising outputs
then came 16 to 19 ps after the falling ones, the gates spread 11 to 15 ps and the pad glitched by
up to 150 mV (scratch deck of the registers, termination and a 50 Ω line, tt).

**Skewed stages trimmed bit by bit.** Drivers that give the rising code edge the fast side of
every stage, with light register loads and each bit trimmed against the register's own spread of
up to 4 ps between bits, glitched by 8.53, 2.92, 13.32 and 5.13 mV at tt with the leg gates within
3.54 ps. At ss the PU 31 to 32 step spread its leg gates over 5.14 ps, over the 5 ps of
`update_term_leg_skew`, and at ff the PU 32 to 31 step glitched by 17.32 mV, over the 15 mV of
`update_term_glitch` (`signoff sim signoff/sastune.toml update --corner C`, schematic). The lead
that the pad needs follows the gate edges, while the lead that the drivers give follows the
register's skew (12.0 ps at tt and 14.8 ps at ss on that step), and with the slower edges of
this version the trims we tried did not keep both rows at all three corners.

**Faster pull-up gate edges.** The PU side's two inverters were made half as large again as
the NAND's scale, which brought the leg gate edges to 3 to 8 ps (20 to 80%) at tt and narrowed
the lead that the pad needs, and bits 4 and 3 were retrimmed with smaller NAND PMOS. The
termination steps now glitch by at most 10.83 mV at tt, 12.09 mV at ss and 14.56 mV at ff, with
the leg gates within 3.54, 4.66 and 2.84 ps (same command, schematic). The margin at ff is 0.4 mV.

## RX clock path, duty and monitor clock

**Duty loop in rx_clkbuf unstable at ss.** We first replaced the resistor across each first
inverter of `rx_clkbuf` by a duty loop: the side's output averaged by two RC sections (20 kΩ,
5 fF), compared with vdd/2 by a five-transistor amplifier (48-fin slvt pair, 48-fin lvt mirror,
about 6 µA) and held on 50 fF to each rail, which set the inverter's input through the 40 kΩ
bias resistor. At ss with setting 127 and a seed 11 draw in deck order, CKB dropped edges for
about 8 ns after start-up while the loop's output swung by about 30 mV with a period near 2 ns,
and at tt with no mismatch the loop left CK at 47.5% duty, because the amplifier's gain at 20 nm
is only a few (trial decks of the delay bench's clock path, schematic). The loop was dropped.

**CKB late from the first inverters of rx_clkbuf.** The two halves of `rx_clkbuf` each square
their own side of the line's output with an AC-coupled inverter held at its trip point, and the
trip offset of that inverter sets the duty of its side. With 1-fin inverters CKB sat 5.05 ps more
than 1 UI after CK at ss, setting 127, under a seed 11 draw in deck order, 1.83 ps with 2 fins and
0.86 ps with 4 fins; under seed 5 the 1-fin and 2-fin inverters gave −0.51 and −1.54 ps (trial
decks held 9 ns from start-up, spacing over the last 2 ns, schematic). The first inverters now
have 4 fins. The swing of the last CML stage fell from ±0.16 to ±0.14 V at ss with the larger
load, and the couplers every fourth stage (below) did not change the spacing of that draw
(5.28 ps before, 5.05 ps after).

**Clock stopped at the heaviest settings under the lane's draw.** With couplers every eighth
stage, eight DC-coupled CML stages amplified the pair offsets of the lane's own draw until the
clock at CK stopped at ss at settings 96 and 127 (see the duty error of the delay line above).
The line now has a coupler ahead of every fourth stage, fifteen in all, which halves the chain
that can amplify an offset. The couplers are capacitors and resistors only, so they cost no
simulation time, and each is 5 fF against roughly 0.4 fF of pair gate and wire behind it.

**Monitor clock late by its enable gate.** Only the monitor's clock passed a NAND and an 8-fin
driver (its once-a-word enable), so at equal settings without mismatch its sampler clock rose
8.7 ps after CK at tt. That gate is now the leaf `rx_clkgate`, and every other sampler (data on
CK and CKB, the dummy on CK and the retiming sampler on CKB) is clocked through a twin of it with
its enable tied high. The monitor's `mon_ck` and `mon_ckb` carry one and two more enabled gates
and 2-fin FinFET gates, so that they see the loads of `ck` and `ckb`, which also drive the first
divider. A trial of the delay bench's monitor run at tt put the monitor's clock 0.51, 0.44 and
0.45 ps after CK at settings 0, 64 and 127 (schematic, no mismatch, 2 ps step).

**Clock lost for nanoseconds after a code jump at ss.** A jump from setting 0 straight to 127 at
ss (seed 3 draw in deck order) dropped CK edges for about 3 ns before the clock came back (trial
deck). The couplers' levels follow the duty of the clock they pass, and at the heaviest settings
a stage passes little more than it loses. The trainer and the tracking loop move the code one
step at a time, so this does not arise in use, and the delay bench walks the last 16 settings
into the top one by one before it judges the clock there.

**Spacing still moving 9 ns after start-up at ss.** At setting 127 at ss the CK to CKB spacing
moved by several ps between successive half-nanosecond windows up to 9 ns after start-up
(for example −9.4, −7.3, −4.0, −1.5, −0.3 and 0.0 ps from 6.5 ns on, seed 5 draw in deck order,
2-fin inverters, trial deck). The delay bench reads the spacing over the last nanosecond of a
9 ns hold, so a draw that has not settled by then counts against the row.

**CKB still several ps off under mismatch.** With the 4-fin first inverters the delay bench at tt
(`signoff sim signoff/sastune.toml delay --corner tt` of 72e73d8, the circuit of this revision,
schematic) put CKB 1.65 ps (setting 0) and 2.44 ps (setting 127) more than 1 UI after CK under
the lane's own draw, and +0.34, −2.62, +0.90 and −5.85 ps at setting 127 under seeds 1 to 4,
against 2.5 ps. Without mismatch the spacing is 0.06 ps. The error follows the duty of the line's
output: under seed 4 the differential high time was 62.6 ps after stage 15, 60.1 ps after stage
55 and 51.3 ps after stage 63, and the two single-ended halves, each sliced at its own mean, were
high for 55.8 and 68.8 ps; under seeds 2 and 11 the line's output was high for 58.1 and 70.0 ps
and the spacing came out −2.6 and +2.4 ps. The couplers restore the mean of each side but not the
duty of a waveform that is no longer a sine, and each AC-coupled half of `rx_clkbuf` passes about
half the line's duty error on to the spacing. One more coupler ahead of stage 62 moved seed 4 only
from −5.85 to −4.45 ps (trial deck, tt). Open: the duty error has to be corrected after the line,
by a loop that compares the mean of ck and ckb with vdd/2 and has enough gain at 20 nm (two
stages, or a chopped or switched-capacitor integrator), settles within the 1.5 ns that the
model's held settings allow, and is stable at ss with the heaviest settings, where the first loop
failed.

**Range at ff below 2 UI.** After the couplers went to every fourth stage and the first inverters
of `rx_clkbuf` to 4 fins, the line spans 1.9883 UI at ff against the 2 UI that training needs
(delay bench of 23237bd at ff, schematic), where it spanned 2.02 UI before, a margin of only
0.024 UI. Which of the two changes took the 0.03 UI has not been run apart. The unit capacitors
went from 0.46 to 0.47 fF, and the line then spanned 2.0423 UI at ff with its largest step at
0.0192 UI (`signoff sim signoff/sastune.toml delay --corner ff` on the merged tree, schematic).
The larger unit lengthens the step at ss by about 2%, and the code step error with slow passives
at ff, 0.0616 UI against 0.0625 on the earlier line in the crossed corners, was not run again.

**Time step too small at ff.** At ff the walk into the heaviest settings aborted with "timestep
too small" on node `rx_n` at a code edge when run at a 2 ps step, twice, and passed at 1 ps
(lane's draw, trial deck and the delay bench). The delay bench now makes such a run once more at
1 ps, and a second abort stops it.

**Bias of the first inverters taken from their own squared output.** Each first inverter of
`rx_clkbuf` held its input at the mean of its own output through the 40 kΩ bias resistor. That
output is far from square, so the input's level followed the shape of the line's output and the
spacing followed the line's duty. We moved the resistor's far end to the last inverter of the same
side (ckb for inp, ck for inn). The input then settles where the squared output averages to it,
which pins each side's duty near the trip point over vdd, and only the offset of the median of
the signal at the input from its mean is left over. With the 40 kΩ alone the spacing under seed 4
at setting 127 went from −6.00 to −3.70 ps at tt and from −6.84 to −3.70 ps at ss. With smaller
couplers the square-wave ripple through the resistor came close to the signal, and with 1.5 fF
CK took an extra short pulse every fifth period (1 fF gave −31.5 ps). A second RC section
(40 kΩ, 10 fF) between the resistor and the output took the ripple out and gave −2.09 ps at tt
with the 3 fF couplers and −2.10 ps with 1.5 fF, still short of 2.5 ps with other draws and
corners to come. (Trial decks of the delay bench's clock path on the line of e330f1e, seed 4
in deck order, setting 127 held 9 ns from start-up, spacing over the last nanosecond,
schematic.)

**Shunt capacitor at the first inverters' inputs.** What the bias above leaves scales with the
signal at the inverter's input, so a 3 fF capacitor from each input to vss now halves that
signal, to about ±50 mV at tt. In the same trial decks the spacing under seed 4 at setting 127
came to −0.70 ps at tt, −0.24 ps at ss and −0.86 ps at ff, and under seed 11 at ss to −1.27 ps.
A 10 kΩ resistor ahead of the coupler with a 2 fF shunt gave −0.54 ps at tt, and we kept the
plain shunt. The cost is in the CMOS part of the path: at ss and setting 64 without mismatch it
went from 38.1 to 50.5 ps, and the 5% supply step from 0.1015 to 0.1076 UI (static runs of the
delay bench's clock path, schematic). After a jump from setting 0 to 64 at tt under seed 4 the
spacing came within 0.3 ps of its final value in about 1.5 ns, and at ff under seed 4 the
spacing had settled 1.5 ns after start-up. The swing of the last CML stage grew from 0.19 to
0.24 V peak to peak at tt under seed 4, which we take to be the first inverter's Miller load
gone with the resistor that was across it.

The delay bench on this circuit (`signoff sim signoff/sastune.toml delay --corner tt` and
`--corner ss` of f9a4b07, schematic) put the worst spacing of the five draws at 2.24 ps at tt and
2.63 ps at ss, both from seed 2 (−2.24 and −2.63 ps), where the line's own duty error is small
and the offset of the first inverters' trip points, which this bias passes on in full, is left.
It also raised the largest CK period error on a one-step code change from 0.0333 to 0.0755 UI at
tt and to 0.0718 UI at ss, against 0.0625. The error sits at the step from setting 63 to 64, which
switches a unit in the last stage: the line's output dips by 8 to 15 mV for one period at that
code edge, and the old bias, a resistor across the inverter, held the input against it while the
new bias passes it in proportion to the signal. Without mismatch at tt that step gave CK periods
2.27 ps short and 4.85 ps long, against 0.49 and 1.21 ps with the old bias (trial decks, the
setting held from start-up and stepped at 3.45 ns, schematic).

**Resistor across the first inverters above 1 GHz, and 16 fins.** A 40 kΩ resistor in series with
4 fF now sits across each first inverter again. Above about 1 GHz it holds the input as the old
bias resistor did, and at DC the capacitor leaves the level to the bias from the squared output.
The step from setting 63 to 64 then gave CK periods 0.97 ps short and 2.16 ps long (80 kΩ gave
3.13 ps). With 4-fin first inverters seed 2 at setting 127 gave −1.07 ps at ss and −2.02 ps at tt,
so the first inverters went to 16 fins, which halves their trip offset under the same draw, and
the input shunt to 1 fF, since the larger gate takes the rest of the load at the input. That gave
+0.60 ps at ss and −1.15 ps at tt under seed 2, −0.13 ps at ss under seed 4, and the same 2.16 ps
period at the step from 63 to 64. The supply current of the clock path at setting 64 at tt rose
from 0.346 to 0.562 mA (one buffer, without mismatch), most of it in the first inverters, which
sit at their trip point (trial decks as above, schematic).

The delay bench on this circuit (`signoff sim signoff/sastune.toml delay --corner tt` and
`--corner ss` of 49219ff, schematic) put the worst spacing of the five draws at 1.25 ps at tt
(seed 2) and 3.29 ps at ss (seed 1), with the CK period error on a code step at 0.0348 and
0.0580 UI. At ss under seed 1 the clock reaches CK only about 4.7 ns after start-up, and over the
last 2.5 ns of the hold the spacing read −8.2, 2.0, 6.3, 6.4 and 4.2 ps in successive half
nanoseconds, while the line's output, each side sliced at its own mean, was 10.6 ps off over the
last nanosecond. The buffer takes about two thirds of the line's error off, but the line has not
settled by the end of the 9 ns hold at ss. The same draw with 4-fin first inverters and the 3 fF
shunt gave 1.87 ps in a trial deck, also still moving. Held 14 ns in a trial deck, seed 1 at ss
came to 4.2, 1.8, 0.4, −0.1 and −0.1 ps in the half nanoseconds from 8.7 ns on and ended at
0.65 ps, so the miss at ss is one of settling. In that run the line's output, sliced at its own
mean, went from −12.4 to +5.3 ps between 6.7 and 8.2 ns and then drifted to 1.9 ps, and the pins
followed about a nanosecond behind. A faster bias filter (4 fF in place of 10 fF) gave 3.08 ps
against 3.29 ps in a 9 ns trial deck of the same draw, so most of the lag is not in that filter.
At ff the bench on 49219ff met every row, with the spacing at 1.24 ps (seed 4) and the range at
2.0516 UI. Halving both bias resistors to 20 kΩ instead gave 1.67 ps for seed 1 at ss, and the
step from setting 63 to 64 at tt then gave CK periods 0.78 ps short and 1.82 ps long (trial decks,
schematic), so both are now 20 kΩ. The delay bench at ss on that circuit (4039941, schematic) put
the worst spacing of the five draws at 1.67 ps (seed 1), but the CK period error on a code step
rose from 0.0580 to 0.0615 UI, 0.001 UI inside its limit, at the step from setting 76 to 77. We
take that to be the faster bias reacting to the line's change of duty at the code edge, which
has not been looked at further.
At tt the bench on 4039941 met every row, with the spacing at 1.24 ps (seed 4) and the code step
error at 0.0343 UI. At ff it met every row as well, with the spacing at 1.43 ps (seed 4), the
range at 2.0508 UI and the code step error at 0.0213 UI (`signoff sim signoff/sastune.toml delay
--corner ff` of 4039941, schematic). The code step error at ss, 0.001 UI inside its limit, is the
thinnest margin this circuit leaves.

## Wire loads

**Leg gates 6.6 to 14.4 ps apart with doubled wires.** With every `{cwire}` of `tx_driver`
(legs included), `tx_predrv`, `tx_mux2` and `tx_code_reg` at twice its value, and the register
outputs as well, the six pull-down leg gates spread over 9.51, 14.36 and 6.56 ps at tt, ss and
ff on the PD step 31 to 32, against 2.89, 4.44 and 2.41 ps at normal loads and the 5 ps of
`update_leg_skew` (schematic: the doubled figures at tt and ss from the `wireloads` bench, the
rest from a script calling `update.run` on the lane's codes 32/32, 41/40 and 25/25 with the
bench's doubled copies and with the normal netlists, commit 56a91e8). At tt the
register outputs all moved about 6 ps later together, but the pre-driver of the 1-weight segment
took 36.4 ps from its enable to its leg gate against 29.9 ps before, the 2-weight 4 ps more and
the 32-weight 0.3 ps more. Trials at tt with one group doubled at a time put the spread at 8.96 ps
for `tx_predrv` alone, 4.40 ps for the code registers alone and 2.89 ps for the legs and the
driver's input buffer alone. `tx_predrv` scales every device with its weight while each of its
nets carries one fixed wire load, so at weight 1 the wire is a large part of every load (the
`enb` inverter has one fin a side), and the register's bit skews were trimmed at the normal
load. Open: a floor on the low-weight pre-drivers' device sizes (or a register trim that holds
at both loads), then the register's bit skews trimmed again, so that the spread stays under 5 ps
with the wires doubled.

**First resize: the termination lost its trim.** The pre-driver's enable path now has floors for
the small segments and turns a leg off faster. `enb`'s inverter has at least 10 fins (PMOS) and
6 fins (NMOS), N5 at least 80 fins, so that below weight 16 most of the load on `enb` is gate
rather than wire, and N8 has 3 fins per weight (4 at least) instead of 1. With the turn-off about
as fast as the turn-on, the code register no longer needs 1-fin stages to delay its rising
edges. Every bit buffer now has 2 fins or more on each edge, and bits 3 to 0 share one size
because they drive the same 16 fins of `en_pd`. The sizes were found at tt with a scratch script
that calls `update.run` on the `wireloads` bench's doubled copies and on the normal netlists
(codes 32/32), and then checked at ss and ff (41/40 and 25/25). The driver's rows were met, with
the leg gates 2.80 and 2.93 ps apart on the two PD steps at tt, 3.32 and 3.62 ps at ss (update
bench, schematic, commit 8d87e0c). The RX termination, which used the same register, was not.
Its glitch rose to 89.4 and 76.4 mV and its leg gates spread over 11.5 and 15.0 ps at tt and ss
(same runs), because `rx_term`'s gate drivers are trimmed against the old register's rising
edges, 7 to 15 ps behind its falling ones.

**Second resize: the termination keeps its own register.** The RX termination's four registers
now use `rx_code_reg`, a copy of the register as it was, and the driver's registers keep the new
sizes. In the update bench (schematic, commit e149796) every row is met at every corner:

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| `update_leg_skew` (ps) | 2.926 | 3.623 | 3.002 | 5 |
| `update_glitch` (mV) | 7.902 | 8.746 | 7.635 | 15 |
| `update_term_leg_skew` (ps) | 3.540 | 4.663 | 2.840 | 5 |
| `update_term_glitch` (mV) | 10.826 | 12.086 | 14.564 | 15 |

The termination rows read as before the change. With the wires doubled the scratch script
(commit 6cdb922, which has the circuits of e149796, and the `update.run` of that commit) gives leg-gate spreads of 1.88 and 1.46 ps at
tt, 2.02 and 1.93 ps at ss and 1.80 and 1.78 ps at ff on the PD steps 31 to 32 and 32 to 31,
against 9.51, 14.36 and 6.56 ps before. Doubling the wires moves every leg gate by 5.4 to 7.4 ps
at tt. The smaller segments still move 0.5 to 1.7 ps more than the 32-weight one, but they start
out 1.5 to 2.9 ps ahead of it, so the spread shrinks with doubled wires. The `txclock` bench
(schematic, commit e149796) gives a pre-driver overlap of −1.95, −1.22 and −0.77 ps at tt, ss and ff (−2.11,
−1.43 and −1.13 before) and a forwarded-clock UI asymmetry of 0.30, 0.90 and 0.97 ps (0.48, 0.56
and 0.57 before). At ff the worst overlap is now the whole driver's falling edge. N8's extra drain
adds to the load on `gn`, and the floors add gates, so a driver toggled at 16 Gb/s on codes 32/32
drew 2.9993 mA against 2.9945 mA before (tt, a scratch deck of `tx_driver` alone into 50 Ω, both
sets of leaf netlists), about 0.0002 pJ per bit for each driver.

The `wireloads` bench at tt (schematic, commit 6cdb922, the same circuits) meets every row, with
the leg gates 1.876 and 1.465 ps apart on the two PD steps, a glitch of 3.841 mV, an overlap of
−2.34 ps and an eye of 217.87 mV and 0.9046 UI without errors, at 1,472 CPU s. At ss (the same
commit) it gives 2.021 and 1.933 ps, 3.497 mV, −0.78 ps and 200.74 mV and
0.8318 UI without errors, at 1,423 CPU s, and at ff (commit 25cc8f8, the same circuits) 1.802
and 1.781 ps, 5.882 mV, −0.72 ps and 242.55 mV and 0.9205 UI without errors, at 1,479 CPU s. The
row `wireloads_leg_skew` is met at every corner.

## Cost of the lane and model benches

**Model eye one aggressor bit short.** The first lane run with the aggressors at the
peak-distortion skew (0.6875 UI at tt, against 0.5 UI from the model's sweep before) stopped
after the transistor lane, when the model's copy of the lane's window asked for 185 aggressor
bits from the aligned one and the lane's aggressor pattern held 184. The pattern ended about
one UI before the run's end, which the later aggressor phase no longer covered. Every aggressor
pattern now holds one bit past the run's end (`lane.aggressor_patterns`). That bit lies after
the transistor run and changes nothing in it.

**Step cuts at the bench's source corners.** ngspice puts a breakpoint at every corner of a PWL
or PULSE source, steps to a tenth of the last step after it and doubles back to the largest
step. The lane's 8 GHz clock, its two aggressors and the word lines set about 60 corners a
nanosecond, so in the tt lane of commit e330f1e 2,906 of the 9,786 time points were shorter than
0.5 ps and together covered 0.74 ns of the 13.18 ns run (lane bench at tt, schematic). The
sources of the lane and of its TX timing run are now B sources on `pwl(time, ...)` with the same
corners, which set no breakpoints. The value at every time point is the one the PWL gives, and a
corner can fall inside a step. We ran the lane deck of that tt run again with only its sources
changed, beside the original run on the same machine. It took 6,712 points at about 56 CPU s a
nanosecond against 75. After 4 ns the sampler input moved by at most 3.97 mV (0.77 mV rms), the
data crossings 0.12 ps later on average and the CK and CKB edges 0.41 and 0.39 ps later (0.16 to
0.59 ps). Edge to edge, CK scatters 0.12 ps rms about its grid in either run. The longer steps
make the CML line slightly slower, as the 2 ps step did against 1 ps (see the time-out note above).

The whole lane bench at tt then printed every figure as before except these (baseline on commit
e330f1e, after on commit 773a237, both on this 8-core machine with other runs beside them and a
load of about 8, where the baseline printed 1,978 CPU s against 2,043 in the CI run of 2198293):

| Figure | before | after |
|---|---|---|
| sampling instants of CK and CKB from the eye centre (ps) | -0.07, 1.44 | 0.11, 1.57 |
| the worse of the two (UI) | 0.0231 | 0.0251 |
| margin at those instants (mV), and against the model (%) | 176.46, 19.06 | 176.47, 19.06 |
| eye height (mV) and width (UI) | 221.10, 0.9178 | 219.90, 0.9172 |
| model against transistors on eye height (%) | 2.41 | 2.97 |
| energy (pJ/bit) | 0.9977 | 0.9978 |
| TX and RX latency (ns) | 0.9425, 0.9240 | 0.9427, 0.9244 |
| launch of the word sources after TX ck2 (ps) | 42.4 | 42.3 |
| RX clock settled in the lane, 2.33 ns allowed for (ns) | 1.28 | 1.41 |
| CPU s of `runs/lane` and `runs/tx_timing` | 974.4, 116.5 | 586.2, 103.5 |
| CPU s of the bench | 1,978 | 1,453 |

The eye height moved 1.2 mV and the instants 0.18 and 0.13 ps, within the 4 mV and the 0.6 ps
peak to peak by which two valid runs at the 2 ps step differ, though the runs at ss and ff below
show that part of it is a bias. Runs that did not change (the fit's walk and pulses) also came
out 10 to 19% cheaper in the second run, because the machine was less loaded. The saving of the lane transient that does not hang on the load is nearer the 25% of the
rerun beside the original and the 31% of its time points than the 40% of its CPU seconds here.

The lane bench at ss and ff on commit 773a237 (same machine, two benches at a time) against the CI run of
2198293, whose lane figures at tt the baseline above repeated exactly:

| Figure | ss, CI | ss, after | ff, CI | ff, after |
|---|---|---|---|---|
| errors, bits compared | 0, 152 | 0, 160 | 0, 152 | 0, 152 |
| sampling instants of CK and CKB (ps) | 1.30, 2.77 | 1.54, 2.99 | -0.60, 1.18 | -0.23, 1.61 |
| the worse of the two (UI) | 0.0443 | 0.0478 | 0.0188 | 0.0258 |
| margin (mV), and against the model (%) | 149.57, 15.29 | 149.44, 15.38 | 191.32, 14.68 | 189.53, 15.76 |
| eye height (mV) and width (UI) | 205.48, 0.8522 | 203.97, 0.8517 | 244.24, 0.9293 | 241.20, 0.9333 |
| model against transistors on eye height (%) | 0.31 | 1.06 | 2.65 | 1.43 |
| RX clock settled in the lane (ns) | 3.25 | 3.12 | 1.07 | 1.08 |
| CPU s of `runs/lane`, and of the bench | | 515.3, 1,355 | | 482.5, 1,092 |

Codes, settings, skew, latencies, energy and driver impedances printed as in CI. At ss the RX
clock was found settled one word earlier, so one more word was compared (160 bits). The moves are
not all noise. At every corner the eye came out 1.2 to 3.0 mV lower and the sampling instants
0.13 to 0.43 ps later, which is the small bias of the longer steps in the CML line, largest at ff.
Every row still passes with about the same room, the tightest being the lane's margin error at tt
(19.06 %, unchanged). A largest step of 1.5 to 1.75 ps with these sources would still save
points and would take back part of that bias, but it was not run.

The wire-load bench on commit 773a237, run on the same machine with its pre-driver and update
reruns after the lane rather than beside it (so that it ran one simulation at a time), against
the CI run of 2198293:

| Figure | tt, CI | tt, after | ss, CI | ss, after | ff, CI | ff, after |
|---|---|---|---|---|---|---|
| eye height (mV) and width (UI) | 217.26, 0.9046 | 216.55, 0.9066 | 199.94, 0.8305 | 198.05, 0.8302 | 241.99, 0.9210 | 238.85, 0.9192 |
| sampling instants of CK and CKB (ps) | -0.46, 1.00 | -0.13, 1.32 | 0.92, 2.36 | 1.25, 2.70 | -0.97, 0.96 | -0.60, 1.24 |
| margin (mV), and against the model (%) | 175.72, 19.56 | 174.80, 20.20 | 147.40, 16.98 | 146.94, 17.35 | 187.12, 17.25 | 187.80, 16.82 |
| CPU s of `runs/lane`, and of the bench | | 458.7, 1,207 | | 502.9, 1,251 | | 534.1, 1,352 |

Errors, codes, the driver's impedances, the pre-driver overlap, the update glitches and leg gate
spreads and the TX clock figures printed exactly as in CI, since those reruns did not change, and
the energy within 0.0001 pJ/bit. At ss 160 bits were compared against 152, as in the lane bench. The wire-load lane's margin error has no row of its own, and at tt it now lies just over
the 20 % that the lane's own row holds. In the tt run the fit's walk cost 248.7 CPU s against
358.3 in the lane bench's run an hour before, only because the machine was less loaded, so the
bench's total says more about the load than about the cuts.

**Verilator built in pieces.** With `--binary` Verilator splits the model's C++ into several
files and compiles two precompiled headers for them, which costs more than it saves on a model of
this size. `modelrun.build` now passes `VM_PARALLEL_BUILDS=0` to its make, so the model is one
file. One build of `wave_tb` at -O0 took 26.6 CPU s split and 18.3 s in one piece (single builds
side by side on this machine). In the lane bench at tt the two builds went from 48.2 and 32.3 s to
30.1 and 20.2 s (the runs above). The Verilator runtime is still compiled once for each testbench,
about 7 s each.

**Impedance run twice in the wire-load bench.** The wire-load bench measured the doubled driver's
DC impedance itself after its lane had already measured it on the same doubled netlist, so it now
takes the lane's figure (about 2 CPU s).

Other levers were looked at and left as they are:

- The largest step stays at 2 ps, because 1 ps moved the clock edges 1.5 ps and 5 ps stopped
  (time-out note above). No run of a step between the two was made.
- At tt the run's length is set by the first word (reset at 2 ns, 1.05 and 1.1 ns of TX and RX
  latency bound, then 143 UI), not by the clock's settling margin. Reset falls after the clock
  inputs settle and also releases the TX and RX dividers, so it was not moved.
- The replica driver in `tx_cal` holds still through the lane (116 of the 3,005 FinFETs of the
  IP, about 4%) and the cal bench verifies it. Standing in for it by its pull-up impedance would
  keep its share of the energy row only up to its mismatch draw, and it was not tried.
- The TX timing run (116.5 CPU s at tt) takes the same sources and came down to 103.5 s. Its
  4 ns hold three TX ck2 periods after reset and the late window in which the pad phases are
  read, so its length was left.
- The wire-load bench's own reruns, the pre-driver overlap (51 CPU s at tt) and the update step
  (101 s), run on the doubled wires and give figures that its lane does not, so they stay.
- The model bench's pool runs four block runs at once (`WORKERS` in the model bench), beside
  signoff's eight benches. Every run is single-threaded and the lane transient runs alone after
  the fit, so the pool shortens only the fit's wall time while it loads the cores. No CI run
  with another count was made.

**Clock walk at the lane's step.** We tried the delay bench's walk at the 2 ps step that the lane
and the fit use. At tt the fit's 2 ps walk of the same deck put every setting 0.78 to 2.04 ps later
than the delay bench's 1 ps walk (setting 0 at 322.39 against 320.36 ps) and the whole range
1.05 ps shorter, with the largest step 0.07 ps longer (the walks of the delay and model benches at
tt on commit e330f1e, schematic). That moves the figures themselves, so the delay bench still
walks at 1 ps. The fit keeps the lane's 2 ps, and its delay table sits 1 to 2 ps later than the
delay bench's.

**Time step too small where a clock rise ends.** A trial of the fit's walk at ff and 2 ps (no
mismatch, commit e330f1e) stopped at 35.10 ns with "timestep too small" at node `pad`, 3 ps after
the end of a rise of the bench's clock source. The pad sees 25 Ω (source and termination) on the
96 fF of `pad_esd` at ff, a time constant of 2.4 ps, close to the step, and the trapezoidal rule
rings there. Two remedies on the same walk (trial decks of the fit's walk at ff, no mismatch):

| Integration | Walk at ff, 2 ps | Delays against the trapezoidal run, settings 0 to 126 | CPU s |
|---|---|---|---|
| trapezoidal | stopped at 35.10 ns | | 412 to the stop |
| `.option method=gear` | ran through | 3.6 to 6.7 ps later, range to setting 120 2.6 ps shorter | 431 |
| `.option xmu=0.49` | ran through | 0.19 to 0.35 ps earlier, range to setting 120 0.07 ps shorter | 378 |

Gear damps the line's edges and moves every delay, so every clock-path deck of the delay bench and
of the fit now carries `xmu=0.49`, a little damping of the trapezoidal rule. The rerun at 1 ps
after an abort stays for a run that still stops. In the clean-clone CI run of 2198293 the walk's
abort and its 1 ps rerun made most of the 700 CPU s by which the model bench at ff cost more than
at tt, and the lane and wire-load benches paid the same in their fit. With the damping the model
bench's walk at ff ran through at 2 ps (232 CPU s). It did not cure the delay bench at ff, where the
monitor run, the walk into setting 127 and the hold of seed 2 still stopped at 2 ps and ran again
at 1 ps, which cost 518 CPU s against about 270 for three runs that pass at 2 ps. The rerun writes
over the log of the stopped run, which the bench now keeps as `NAME_aborted.log`. A trial of the
hold of seed 2 at ff and 2 ps stopped at 1.228 ns at node `pad`, again 3 ps after the end of a
clock rise, so it is the same ringing and `xmu=0.49` damps too little for it. With `xmu=0.45` the
same hold ran through in 59 CPU s (against 9.9 s to the stop and 96.3 s for the 1 ps rerun in the
bench) and gave a CK to CKB spacing of −2.39 ps against −2.47 ps from the bench's 1 ps rerun. But
with `xmu=0.45` the fit's walk at ff stopped at 0.728 ns, again at node `pad` where a clock rise
ends, and the delay bench's monitor run at 5.853 ns at node `line_n`, 0.65 ns after the jump to
setting 127 (trial runs). Whether a run stops thus hangs on the exact time points and not on the
damping alone, and `xmu` is no cure. The decks keep 0.49, with which the fit's walk and the model
bench passed at ff and the tt figures moved as above, and the rerun at 1 ps stays. A cure likely
lies at the pad: the bench's clock source has sharp corners into a 2.4 ps node, which a source
with rounded corners or a step bound near the clock's edges would avoid. Neither has been tried.
Open.

**Cuts in the delay and model benches.** Three more cuts move no check:

- The delay bench's monitor run (both lines, settings 0, 64 and 127) runs at 2 ps like the bench's
  other held runs. Its figure is the difference of two like paths, so the step's bias of 1 to 2 ps
  drops out of it to 0.03 ps (the trial pair below).
- The fit's pulse run leaves out the TX die's replica driver and comparators (`Xcal` in the run's
  own copy of `sastune_tx`). The replica holds its level on the ideal supply and shares no net with
  the pads the run reads, but its 168 FinFETs (and 4 more in the comparators' loads) cost as much
  as switching ones, about a tenth of the run's 1,469. The calibration pad keeps its 50 Ω to
  mid-rail, and `ck500` its load.
- The model bench no longer builds the wave testbench (29.9 CPU s at -O0 in the run before). It
  served only the model's own skew sweep, a printed comparison that no row holds, so the bench no
  longer prints `model_sweep_skew_ui`, `model_swing_mv`, `model_eye_worst_mv` and
  `model_eye_at_pd_skew_mv`. The lane bench still builds it for the model's eye of its own pattern.

The profiles below come from `signoff sim signoff/sastune.toml BENCH --corner tt` before the cuts
(commit e330f1e) and after them (the tree of commit 984d4a2), one after the other with the model
bench at one worker, while other simulations shared the machine (load average 6 to 8 on 8 cores).
The load fell between the two runs of each bench, and the runs that no cut touches got cheaper
too (the model's drift run 51 → 35 s, its `lane_tb` build 74 → 59 s, its leg run 20.5 → 17.7 s),
so much of each saving is the machine's. A pair of the same held-setting deck at tt, run one after
the other (setting 67 from start-up, 4.5 ns), cost 27.0 and 27.8 CPU s with the trapezoidal rule
and 26.0 s with `xmu=0.49`, and gave 427.04 and 426.78 ps, so the damping saves about 5% a run
where nothing aborts. The bench's monitor run with the damping, run one after the other at tt,
cost 166.5 CPU s at 1 ps and 100.6 s at 2 ps, with offsets of 0.458, 0.454 and 0.456 ps at 1 ps
and 0.489, 0.465 and 0.475 ps at 2 ps at settings 0, 64 and 127 (trial runs), so the 2 ps step
saves 40% of that run and moves its figure by at most 0.03 ps.

| Delay bench run, tt | CPU s before | CPU s after |
|---|---|---|
| monitor (1 ps → 2 ps) | 302 | 152 |
| walk (1 ps) | 689 | 505 |
| four held settings (nominal, supply low, 0 and 100 °C) | 175 | 108 |
| hold of setting 127, lane's draw | 99 | 56 |
| walk into setting 127, lane's draw | 167 | 113 |
| holds of setting 127, four more draws | 383 | 234 |
| `cpu_s` | 1815 | 1168 |

| Model bench run, tt | CPU s before | CPU s after |
|---|---|---|
| Verilator builds of `lane_tb` (-O1) and `wave_tb` (-O0) | 74, 30 | 59, none |
| calibration search, 12 trials | 42 | 37 |
| clock walk | 400 | 247 |
| TX die pulse run (without the replica after) | 216 | 130 |
| four conditions, three held settings each | 772 | 474 |
| legs, termination, FEXT, aperture | 45 | 37 |
| offsets, ten seeds | 103 | 88 |
| bring-up and drift run | 54 | 38 |
| `cpu_s` | 1751 | 1124 |

Every printed figure of the delay bench at tt moved by at most 0.26 ps (the middle setting's delay,
426.78 against 427.04 ps), the range by 0.0016 UI (3.3586 against 3.3602), the supply step by
0.0009 UI (0.0567 against 0.0558), the monitor offsets by at most 0.03 ps (0.49, 0.47 and 0.47 ps)
and the CK to CKB spacings by at most 0.07 ps (worst 5.99 against 6.00 ps). The code step error
(0.0333 UI), the duty, the skew and `stopped_settings` (0) did not move. In the model bench the
fitted delays moved by about 0.2 ps (insertion 322.2 against 322.4 ps, range 3.341 against 3.344 UI,
temperature drift 20.59 against 20.56 ps, supply steps 2.954 and 4.453 against 2.959 and 4.443 ps),
the logic calibrated and trained to the same codes and setting, and the drift run gave the same
impedances (50.683 to 52.6 Ω), recovery (0), errors (0 in 1.24947e8 bits) and calibration time
(64 word clocks). Its smallest margins moved to 0.3652 UI and 70.62 mV from 0.3873 UI and 72.1 mV,
which no row holds and which follow the monitor loop's whole-step dither.

At ss and ff each bench ran once after the cuts, on the same tree and machine, and every figure
lay close to the clean-clone CI run of 2198293 in the README (in parentheses; the model's ss column
there comes from `signoff sim` on 07620dd):

| Figure, after the cuts | ss | ff |
|---|---|---|
| delay range (UI) | 4.6861 (4.6883) | 2.0413 (2.0423) |
| largest and smallest step (UI) | 0.0482, 0.0100 (0.0480, 0.0100) | 0.0193, 0.0063 (0.0192, 0.0063) |
| pad to CK at setting 0, CMOS part (ps) | 397.24, 37.79 (397.32, 37.86) | 258.40, 20.54 (258.50, 20.60) |
| supply step, temperature drift (UI) | 0.1023, 0.4343 (0.1021, 0.4343) | 0.0291, 0.2300 (0.0287, 0.2307) |
| code step error (UI) | 0.0572 (0.0572) | 0.0205 (0.0204) |
| monitor offset (ps) | 0.59 (0.61) | 0.39 (0.39) |
| settings that stop CK | 0 (0) | 0 (0) |
| CKB spacing, worst of five draws (ps) | 6.85 (6.84) | 4.98 (4.99) |
| delay bench `cpu_s` | 873 (1748) | 1326 (1987) |
| model: calibration, trained eye and setting | 64, 19 to 40, 29 (64, 19 to 40, 30) | 64, 57 to 110, 83 (64, 58 to 111, 84) |
| model: drift impedance (Ω), errors in bits | 50.415 to 52.206, 0 in 1.26816e8 (the same) | 50.98 to 53.021, 0 in 1.23504e8 (50.98 to 53.021, 0 in 1.23466e8) |
| model: smallest margins (UI, mV) | 0.3509, 61.42 (0.3482, 61.42) | 0.4083, 81.42 (0.4111, 76.69) |
| model bench `cpu_s` | 970 (1537, `signoff sim` on 07620dd) | 974 (2049) |

The CPU figures outside CI are not the CI figures, which run 1.3 to 1.6 times higher with every
core busy, so the cost rows stay open until a CI run prints them.

Two levers were looked at and not taken. The condition runs end 3 ns after the walk's settling
time for every held setting, and at tt settings 0 and 64 would give their delays within 0.2 ps with
runs 1.5 and 1.0 ns shorter (the before run's data read to earlier stop times), about 12% of the
conditions' cost. At ss the heaviest settings take nanoseconds after start-up to settle, and the
lighter ones were not read there, so the runs stay as they are. The pulse run waits for the TX
reset at 2 ns, which belongs to the lane's timing and was not moved.

**Time step too small at ff, from the charge tolerance.** In the clean-clone CI run of 2ea08e5 every
clock-path run that stopped did so at ff and at the 2 ps step: the model bench's walk at 28.83 ns,
the lane and wire-load benches' walk under seed 11 at 0.728 ns, and in the delay bench the monitor
run, the walk into setting 127 and two holds of it, at 0.73 to 4.17 ns. Each stopped 3 ps after a
corner of the bench's clock source, and each named another node (`pad`, `rx_p`, `rx_n`, `xclkrx.x`).
The node that ngspice names is the first one in deck order that fails Newton's test once the step
has been cut to its minimum, so it points at no culprit. The lane's walk deck of that run, made
again at 2 ps, stopped at 0.728 ns in 8 CPU s, and we tried it with one change at a time (trial
decks):

| Change to the 0.728 ns deck | Result |
|---|---|
| `itl4=100`, `rshunt=1e12`, `gmin=1e-10`, `abstol=1e-10`, `vntol=1e-5`, `reltol=2e-3`, `trtol=1`, `chgtol=1e-15`, KLU | stopped at 0.728 ns |
| `xmu=0.5` | ran through |
| the clock as a B source with the same corners (no breakpoints) | ran through |
| `chgtol=1e-16` | ran through |

The first two are no cure. The model bench's walk at ff with the B-source clock alone still stopped,
at 30.46 ns at node `pad` partway up a clock rise. With `chgtol=1e-16` and KLU it ran through, with
the pulse source (328.5 CPU s) and with the B source (310.0 s). The lane's walk under seed 11 ran
through with the B source alone. The step control compares each capacitor's truncation error with
reltol times its charge, but never with less than reltol times chgtol, and the default chgtol of 10
fC is far above the charge of the line's femtofarad nodes (its 0.47 fF unit capacitors behind 1-fin
switches, for one). We take it that the step control therefore let 2 ps steps run through fast moves
of those nodes, Newton failed, and the cuts to the minimum step never recovered. At 0.1 fC the
control sees those nodes, and 73 steps of a 3 ns run at tt were rejected and taken shorter. The node
itself was not traced. Every clock-path deck (`delay.body`, which the delay bench and the fit share)
now carries `chgtol=1e-16` and KLU beside `xmu=0.49`, and a B-source clock with the pulse's corners
(`delay.clock_source`). The rerun at 1 ps after an abort stays as a safety net. KLU gives the same
time points as the default solver (3 ns at tt, values within 12 µV) and spends less time factoring.

The whole walk at tt of the CI deck of 2ea08e5, made again with these options, moved the table by
0.07 ps on average (−0.10 to 0.23 ps over the settings), inside the 0.13 ps rms by which
neighbouring settings scatter about a smooth table (rms of the second difference over the root of
6). The B source alone moved it 0.24 ps later and `chgtol=1e-16` with the pulse source 0.14 ps
earlier (trial decks on this machine). At ff the fit's table now comes from a 2 ps walk like the
other corners and the lane, instead of the 1 ps rerun, so it sits 1.6 ps later (1.1 to 2.5 ps, the 2
ps step's bias in the time-out note above). That also moves the model's condition figures at ff,
because the corner's own condition (0 °C) took the walk's table while the other three were held runs
at 2 ps. The temperature drift went from 15.30 to 13.85 ps and the cold supply step from 2.936 to
1.348 ps, and the new figures no longer mix the two steps.

Iterations of 3 ns of the tt condition deck at setting 64, 1.0 vdd and 100 °C, counted by ngspice
and so free of the machine's load (trial decks):

| Deck | Time points | Rejected | Newton iterations |
|---|---|---|---|
| pulse source, default solver (the deck of 2ea08e5) | 1,771 | 0 | 6,420 |
| B-source clock and KLU | 1,512 | 0 | 5,689 |
| the same and `chgtol=1e-16` (as committed) | 1,623 | 73 | 6,067 |
| the same with `chgtol=1e-15` | 1,515 | 1 | 5,692 |

The device loads take 90% of a run's time, so the committed decks cost about 5% less than before at
tt where nothing stops. At ff the smaller tolerance costs more: the delay bench's held run at ff
(setting 67, 4.5 ns) took 10,747 iterations before, 11,470 with the committed options (297 rejected
points) and 9,618 with the B source and KLU alone (trial decks). There the decks cost about 7% more
than before where nothing stops, and the 1 ps reruns they save outweigh it. The delay bench at ff
(the delay bench of 0bdb004) ran with no rerun. Against the CI run of 2ea08e5 its range moved by
0.0009 UI, the middle setting's held delay by 0.26 ps, the monitor offsets by at most 0.04 ps and
the CK to CKB spacings by at most 0.14 ps. `skew_ps` printed 3.05 against −3.01, because it takes
the larger of two pairings of opposite sign that came out −3.01 and 3.00 ps in CI and −3.03 and 3.05
ps here. The bench cost 1,277 CPU s against 1,344.

The model bench on commit 0bdb004 (tt) and on the tree of e7cac13 with three workers (ss and ff),
one corner at a time on this machine with other helpers' simulations beside it (load average 2 to 8
on 8 cores), against the CI run of 2ea08e5:

| Model bench figure | tt, CI | tt | ss, CI | ss | ff, CI | ff |
|---|---|---|---|---|---|---|
| insertion (ps), delay range (UI) | 325.9, 3.346 | 325.9, 3.348 | 403.6, 4.691 | 403.7, 4.690 | 260.7, 2.048 | 263.2, 2.027 |
| temperature drift, supply steps cold and hot (ps) | 20.84, 2.865, 4.448 | 20.86, 2.885, 4.439 | 25.94, 4.430, 6.722 | 25.97, 4.400, 6.678 | 15.30, 2.936, 3.095 | 13.85, 1.348, 2.999 |
| CK edge, aperture (ps) | 7.210, 3.545 | 7.143, 3.545 | 9.424, 4.409 | 9.514, 4.424 | 5.900, 2.798 | 6.066, 2.805 |
| CKB skew, lowest and highest (ps) | -0.35, 0.92 | -0.44, 0.96 | -0.99, 1.73 | -0.99, 1.71 | -0.23, 0.46 | -0.41, 0.63 |
| trained eye, setting, monitor setting | 33 to 67, 50, 70 | 33 to 67, 50, 70 | 16 to 38, 27, 40 | 16 to 38, 28, 14 | 56 to 108, 82, 52 | 54 to 107, 80, 51 |
| drift run: impedance (Ω), errors | 50.683 to 52.6, 0 | the same | 50.415 to 52.207, 0 | the same | 50.98 to 53.021, 0 | the same |
| smallest phase and voltage margin (UI, mV) | 0.4127, 73.58 | 0.4112, 73.55 | 0.3664, 61.42 | 0.3641, 61.05 | 0.422, 74.63 | 0.4148, 83.34 |
| clock walk, condition runs (CPU s) | 283, 580 | 291, 622 | 263, 425 | 245, 412 | 652, 453 | 340, 506 |
| `cpu_s` | 1,260 | 1,367 | 1,079 | 1,085 | 1,501 | 1,250 |

Codes, calibration, the pulse and crosstalk figures and the offsets printed as in CI at tt, and
within 0.04 mV and 0.015 ps at ss and ff, where the sampler decks take the walk's CK edge. At ss the
monitor settled below the eye (14) rather than above it (40), a choice between the eye's two edges.
The tt run met a busier machine than CI, so its runs that did not change cost 11 to 21% more (pulse
run 150.4 against 124.4 s, drift run 40.5 against 36.4 s). At ss and ff those runs cost within 6% of
CI.

A second tt run on the tree of e7cac13 with two workers, beside the lane bench below, printed every
figure as the first and 1,432 CPU s, its clock walk and condition runs 273 and 658 s. There the runs
that did not change cost 18% more than in CI (309 against 262 s), and scaled by that the clock-path
runs cost 791 s against 863 in CI, 8% less. Scaled in the same way the three corners come to about
1,190, 1,020 and 1,230 CPU s (the ss and ff runs' unchanged runs cost 4.5 and 1.5% more than in CI),
an estimate and no CI figure, so the model bench stays above its budget of 1,000 at every corner.

The lane bench at ff on the tree of e7cac13 (three workers, beside the second tt run of the model
bench) walked under seed 11 at 2 ps with no rerun (331.9 CPU s against 10 and 455 s in CI) and
printed, against the CI run of 2ea08e5:

| Lane figure at ff | CI | this run |
|---|---|---|
| errors, bits compared | 0, 152 | 0, 152 |
| eye height (mV) and width (UI) | 241.50, 0.9310 | 241.41, 0.9310 |
| sampling instants of CK and CKB from the eye centre (ps) | 2.19, 2.24 | 1.10, 1.16 |
| margin, transistors and model (mV) | 185.65, 225.61 | 193.55, 223.89 |
| model against transistors on that margin (%) | 21.52 | 15.67 |
| delay and monitor settings | 85, 104 | 84, 53 |
| `cpu_s` | 1,365 | 1,408 |

Codes, skew, latencies within 0.0011 ns, energy within 0.0004 pJ/bit and the model's eye printed as
in CI. The fit's table at ff now comes from the same 2 ps step as the lane, and the lane's instants
came 1.1 ps nearer the eye's centre, so the margin error at ff fell below the 20 % of
margin_agreement in this run, which is not a CI run. The monitor again took the eye's other edge.
The lane transient cost 622.7 CPU s against 531.2 in CI on this busier machine (pulse run 149.4
against 122.4 s). The wire-load bench was not run.

**Pulse run on B sources stopped at its last point.** We gave the model bench's pulse run the lane's
breakpoint-free sources for its bench clock, reset and code load (`lane.common` with a stop time).
Side by side at tt it took 3,524 time points against 4,167 and 111.5 CPU s against 130.2, with the
same swing, the clock phase 0.03 ps and the data edge 0.09 ps later, and every pulse sample within
0.006 of the swing (trial deck of the CI run of 2ea08e5). At ff the bench's run then stopped on
"timestep too small" at exactly its stop time of 6.8 ns, at node `brst#branch`. The cause was not
found, and the pulse run went back to its PULSE and PWL sources.

**Condition runs left at their length.** Each held setting is judged on the last three edges that
reach CK before the run ends, 6.7 ns after start-up. We read the condition runs of the CI run of
2ea08e5 back to earlier stop times, which gives exactly what a shorter run would (the figure at each
stop against the figure at 6.7 ns, in ps):

| Run ends at (ns) | 6.2 | 5.7 | 5.2 | 4.7 |
|---|---|---|---|---|
| tt, twelve runs, largest move | 0.09 | 0.18 | 0.28 | 0.37 |
| ff, nine runs, largest move | 0.09 | 0.19 | 0.30 | 0.41 |
| ss, setting 64, largest move | 0.16 | 0.37 | 0.66 | too few edges |
| ss, setting 127 at 1.0 vdd and 0 °C, and at 0.95 vdd and 0 °C | 0.37, 0.50 | 1.29, 1.83 | 2.04, 2.74 | too few edges |
| ss, setting 127 at 0.95 vdd and 100 °C | spread over 2 ps, fails | too few edges | too few edges | too few edges |

A tail that fits each setting's own delay would end the runs near 5.6 to 5.9 ns at tt. At ss the
heaviest setting does not settle earlier, and its edges only start to pass about 4 ns after
start-up. A start-up with the clock resting at its mid level, so that the AC coupling of `rx_clkrx`
need not settle from the clock's low level, let the first edges through about 1 ns earlier at ss,
1.0 vdd, 0 °C and setting 127, but left the same slow approach: 0.28 ps low at 5.2 ns against 0.50
ps, and within 0.06 ps of the usual run at 6.7 ns. Holding the line's common node and its coupler
nodes at their DC level for the first 1.5 ns did not help at 0.95 vdd and setting 127 either (trial
decks). The condition runs therefore keep their length, and every figure of them still comes from
the edges just before 6.7 ns. Fewer held settings do not hold the stated accuracy either: at tt the
shift at setting 64 interpolated from 0 and 127 was 0.40 to 0.90 ps off the held run over the four
conditions, against 0.36 ps.

## Model fit on the revised clock path

**Walk and held settings at ss and ff.** The first clean-clone CI run with the couplers ahead of
every fourth stage (commit 01a9276) stopped the model bench at ss and ff and the lane bench at ss
in the fit's clock walk. At ss the walk ended between a CK edge and the CKB edge after it, so the
CKB spacing of that last edge could not be read; the walk now leaves that edge out of the CKB
table (at ss one edge of 265). At ff the walk aborted on a time step too small at the 2 ps step,
as the delay bench's runs had; it now runs once more at 1 ps, which doubles the walk's cost at
ff. In the next CI run (commit 2198293) the lane passed at all three corners and the model bench
at tt and ff, but the model bench failed at ss in a condition run: after the jump from setting 64
to 127 the last three edges still spread 3.57 ps, against 2 ps, 12 clock periods after the jump.
Each held setting now runs from start-up in its own run and is judged on the edges launched over
12 periods after the walk's 3.5 ns of settling, with 1.5 ns more for the heaviest setting's edges
to arrive (over 1 ns late at 0.95 vdd at ss). Judged from start-up without that tail, only two
edges passed setting 127 at 0.95 vdd and 100 °C at ss.

## Lane sampling after the clock-buffer, pre-driver and trainer changes

**Margin agreement missed at ff.** In the clean-clone CI run of 039c77d the lane at ff put CK
and CKB 2.19 and 2.24 ps after the transistor eye's centre (−0.60 and 1.18 ps in the CI run of
2198293), and the transistor margin there came out 185.65 mV against the model's 225.61 mV at
its own instants, 21.52 % against the 20 % of margin_agreement (18.89 and 15.55 % at tt and ss,
schematic). The squared-output bias of `rx_clkbuf` (2.3 ps more delay at ff in the delay bench),
the resized pre-drivers and the trainer's quarter-step centre were merged together before that
run, and their shares of the move have not been run apart. At tt and ss the instants moved about
1.5 ps later as well (1.44 and 2.85 ps on CK), inside that row. The lane's clock is settled: in the
ff lane's waveform of that run, CK's rising crossings sit 29.9, 30.3, 30.4 and 30.3 ps after the
data crossings on average over the four quarters of the run (CKB 29.8 to 30.6 ps), read from the
run's own data file. The fit's walk reads each setting 250 ps after stepping into it, while the
squared-output bias took about 1.5 ns to settle after a code jump at tt in trial decks, so the
model's delay table may lag the lane's settled clock. A run of the fit's clock path at ff with
setting 85 held from start-up, under the lane's draw (seed 11) and on the netlists of that CI
run, gave 342.47 ps from pad to CK over the model's usual window and 342.45 ps over a window 3 ns
later, against 340.84 ps in the walk's table (scratch script calling the model bench's own clock
run). The walk therefore reads that setting 1.6 ps early, about half of the 2.9 ps by which the
lane's instants at ff fell behind the model's. Open: the walk's table corrected by held runs at
the corner, as the condition runs already correct it at the other supplies and temperatures,
then the lane at ff again.


**The walk's table at ff came from the finer step.** Holding settings from start-up on the fit's
clock path under the lane's draw (seed 11, netlists of the CI run of 2ea08e5, scratch script
calling `model.clock_run`, schematic) showed that the 1.6 ps at setting 85 is not the bias of
`rx_clkbuf` settling. At ff the fit's walk stops on "timestep too small" at 2 ps and runs again
at 1 ps, while the lane runs at 2 ps, and the 2 ps step alone puts CK later. Held at 1 ps,
setting 85 gave 340.84 ps, exactly the walk's 340.84 ps, and held at 2 ps it gave 342.47 ps.
The table below gives the walk's delay and the held delays at ff and tt, each judged on the
last three edges before 6.7 ns as the condition runs are.

| Setting | ff walk (1 ps) | ff held, 1 ps | ff held, 2 ps | tt walk (2 ps) | tt held, 2 ps |
|---|---|---|---|---|---|
| 0 | 259.38 | 260.04 (2 ps run aborted) | | 323.57 | 324.08 |
| 32 | 289.26 | 289.58 | 291.93 | 371.91 | 372.58 |
| 64 | 319.08 | 319.02 | 320.77 | 420.97 | 421.25 |
| 85 | 340.84 | 340.84 | 342.47 | 455.97 | 456.94 |
| 96 | 351.77 | | 353.74 | 475.11 | 475.82 |
| 127 | 384.18 | 384.44 (2 ps run aborted) | | 528.13 | 528.95 |

At ff the step makes 1.6 to 2.4 ps over the settings held at both steps, and the walk itself
lies within 0.32 ps of the 1 ps holds from setting 32 up (0.66 ps at setting 0, which the walk
reads while the path is still starting up). At tt, where the walk runs at 2 ps, it reads 0.3 to
1.0 ps early, with no trend over the setting. Two things make that scatter. The first clock edge
after a line switches reads early when it passes the switched stage soon after the switch: by
1.6 to 1.75 ps at tt within 60 ps and by about 1.0 ps at ff within 50 ps, and by 0.5 ps (tt) and
0.2 ps (ff) at 80 to 90 ps (pairs of edges at the same setting in the walks of that CI run). The walk's 30 ps
guard keeps only the edges right on the switch out, so a setting's entry is the mean of one or
two edges, one of which may be early. Second, a held setting keeps drifting slowly after
start-up: at tt, settings 96 and 127 read 475.62 and 528.52 ps over a window 6 ns later, 0.2 and
0.43 ps nearer the walk. CKB's spacing does not move with the settling. Held from start-up it
came to 0.17 to 0.34 ps at ff and 0.01 to 0.12 ps at tt, and the walk's spacing scatters about
those by up to 0.3 ps at ff and 0.95 ps at tt (setting 32) with no common offset. The model
bench's walk, without mismatch, lay 1.28 ps under setting 64 held at 2 ps at ff (1 ps walk),
1.07 ps under it at ss and 0.05 ps under it at tt (323.31, 549.33 and 425.40 ps held, against
the walks of the CI run of 2ea08e5). At ff that step had also entered the condition shifts,
since the condition runs ran at 2 ps against the corner's 1 ps row.

**Walk table shifted onto held settings (tried, not kept).** We then shifted the fit's walk table
onto settings held from start-up at the corner, under the walk's own draw and at the lane's step: setting 64 in both benches, and in the lane bench also
the setting the logic trains on, after which the logic trains again (at most two such holds).
The shift is taken at each held setting, interpolated linearly between them and held flat beyond.
The CKB table keeps the walk's spacing but takes the held spacing at the held settings. The walk's
own figures (insertion, range, largest step, settling, CK edge) are still read from the walk.
The lane bench at ff (`signoff sim signoff/sastune.toml lane --corner ff` on the trial, a single bench on a shared machine, not CI, schematic) shifted the table by
+1.69 ps at 64 and +1.63 ps at 84, the logic trained on setting 84 both times, and the lane
sampled 1.10 and 1.15 ps after the eye's centre on CK and CKB against the model's −0.3 and
−0.1 ps. The margins came to 193.67 mV (transistors) and 222.55 mV (model), 14.91 % apart, and
`cpu_s` was 1613, of which the two holds took 43 and 55 s and the second training 24 s. The
monitor setting came out 53 on both trainings, against 104 in the CI run, the eye's other edge.

**What is left of the margin agreement.** The lane bench at tt on the same trial (single
bench, shared machine, schematic) shifted the table by +0.28 ps at 64 and +0.13 ps at 52,
trained on setting 52 as in CI and printed the CI run's lane figures (instants 1.44 and
1.26 ps, margin 178.13 mV), with the model's instants at −0.1 and −0.2 ps, margins 211.92 mV
against 178.13 mV and 18.97 % (18.89 % in CI). So at tt the walk's table was not the cause, and
the lane's CK still falls about 1.5 ps (tt) and 1.4 ps (ff) behind the model's at the same
setting. We folded both eyes of these two runs again offline with the bench's eye function (the
lane's data file over its last 153 UI, and the model's own waveform of the same pattern after
its first 8 UI) and read each at the other's instants. At the model's own instants the transistor eye opens 206.0 mV at ff and
189.3 mV at tt, against the model's 223.4 and 212.0 mV, 8 % and 12 % apart. Near the centre
the transistor opening falls by about 6 mV per ps of later sampling, so the 1.4 to 1.5 ps of
the instants takes another 6 to 7 % off. Most of the margin error is thus the shape of the eye
near its centre (the transistor eye is tallest about 18 ps after its centre, the model's 3 ps
before), and the rest the instants. Where the last 1.4 ps of the instants comes from has not
been run apart. The apertures are the same figure on both sides, so they cancel. The rest lies
between the pad to CK delay of the fit's clock path, driven by the delay bench's 25 ps
trapezoid at the pad, and that of the lane, driven by the forwarded clock through the channel,
and between the two eyes' centres, whose widths differ by 0.036 to 0.040 UI.

**Margin agreement missed at ss after the shift.** The lane bench at ss on the same trial
(single bench, shared machine, schematic) shifted the table by +1.04 ps at 64 and +1.22 ps at
29. The logic then trained on setting 29 (30 in CI), the lane sampled 0.52 and 0.20 ps after the
eye's centre on CK and CKB (2.85 and 2.53 ps in CI) and the model's own instants came to −1.4
and −1.8 ps (0.2 and 0.3 ps). The margins were 148.67 mV (transistors) and 186.89 mV (model),
25.70 % apart against 20 (15.55 % in CI). The instants now lie 1.9 ps apart against 2.65 ps in
CI, so the shift brought them closer. The row moved because the two eyes have different shapes
at ss. Folded again offline as above, the transistor eye opens between 148.7 and 153.7 mV from
2 ps before its centre to 3 ps after it, while the model's falls from 190.7 to 165.9 mV over the
same span, and at the centre the two are 177.9 and 148.8 mV, 19.6 % apart. With the model's
instants moved 1.6 ps earlier by the trained setting, its margin rose by 11 mV and the error
with it. Open: the model's eye near its centre (the pulse and crosstalk fit), and the part of
the 1.4 to 1.9 ps between the lane's CK and the fit's at the same setting.

**The model bench on the shifted table.** The model bench at ff on the same trial (`signoff sim
signoff/sastune.toml model --corner ff`, single bench, shared machine, schematic) shifted its
walk, which again ran at 1 ps after an abort, by +1.28 ps onto setting 64 held at 2 ps without
mismatch. Its corner row then agrees with its condition rows, which run at 2 ps, and the
temperature drift at setting 64 came to 14.01 ps and the supply step at 0 °C to 1.65 ps (15.3 and
2.94 ps in the CI run of 2ea08e5, with the step's 1.3 ps in them), the hot supply step to 3.10 ps
as before. The logic trained on setting 80 (eye 54 to 107) against 82 (56 to 108) in CI, and the
drift run gave 0 errors in 1.236e8 bits, 50.98 to 53.02 Ω, 0.424 UI and 78.9 mV, all from the
model. The hold cost 60 CPU s of the bench's 2,022 (1,501 in CI), the rest of the rise being the
machine's load (the walk took 296 s before its abort and 573 s at 1 ps). Setting 64 held at 2 ps
without mismatch, run alone on the netlists of the CI run of 2ea08e5, read 425.40 ps at tt and
549.33 ps at ss, so the bench shifts its walk by about −0.05 ps at tt and +1.07 ps at ss, at
about 50 CPU s a corner.

**The rest of the instants is the pad's waveform.** The fit's clock path takes the delay bench's
pad source, a 25 ps trapezoid of 250 mV through 50 Ω, while the lane's pad sees the forwarded
clock after the channel (237 mV at ss and 264 mV at ff, 13 to 18 ps from 20 to 80 %, in the
fit's own pulse run). We forced the pad of the fit's clock path with one settled period of the
pulse run's `rxc_pad` as a 15-harmonic B source, which sets no breakpoints, under the lane's draw
at the trained setting, and read pad to CK from the pad's own mid crossing as the pulse run's
clock phase does (scratch runs on the netlists of the CI run of 2ea08e5 and the pulse runs of
the lane bench runs above, held and judged as the references, schematic). It came to 465.91 ps
at ss (setting 29), 404.73 ps at tt (52) and 342.10 ps at ff (84), against 463.85, 403.35 and
341.31 ps from the trapezoid, 2.06, 1.38 and 0.79 ps later. The trapezoid given as the same kind
of B source read 463.85 ps at ss and 341.39 ps at ff, so the source's form does not count. The
lane's CK fell 1.9, 1.5 and 1.4 ps behind the model's at those settings, so the pad's waveform
accounts for all of it at ss and tt and about half at ff. Open: the fit's clock-path runs driven
by the pulse run's own pad waveform, not run in a bench.

**Why the shift was not kept.** The step difference at ff went away with the charge tolerance of
the clock-path decks (section "Cost of the lane and model benches"), with which the fit's walk at
ff runs through at 2 ps, the lane's step, and needs no 1 ps rerun. What the shift still mends is
the walk's first-edge scatter, 0.3 to 1.0 ps at tt and about 1 ps at ss. On its own it made the
row worse at ss, because the model's eye near its centre is more open than the transistor eye and
the earlier trained setting put the model's instants on a taller part of it. We left the walk's
table as the walk gives it and keep the three open parts together: the model's eye shape near its
centre (pulse and crosstalk fit), the fit's clock path driven by the pad waveform of the pulse run,
and then the shift onto held settings, which only helps once the first two are in.

**Aggressors placed from the wrong launch reference.** The lane bench placed its aggressors at
the model's worst skew from `pad_phase`, the crossing of the tx_timing run's 0101 pattern at the
TX pad through its own mid level. The fit measures the skew from another reference, the lone
bit's rising crossing after a long run of zeros in its pulse run. Taking the forwarded clock at
`rxc_pad` as the reference that both runs share, the 0101 crossing sat 2.86, 4.68 and 2.67 ps
before the lone bit's at tt, ss and ff (offline reading of the lane bench runs of the walk-table
trial above and of the CI run of 2ea08e5, schematic). Superposing the pad's own lone-bit response
accounts for 1.3 to 3.0 ps of that, since 26 to 33 % of the pulse is still there one UI after
launch, and the rest was not run apart. The lane therefore ran its aggressors 3.11, 5.14 and
2.29 ps early against the victim, at an effective 0.638, 0.543 and 0.651 UI of skew rather than
0.6875, 0.625 and 0.6875. The far-end crosstalk's negative lobe is only 12 to 14 ps wide at half
height and lands just after the eye's centre, so a few ps decide which side of its dip is taller.
That made the transistor eye tallest 18 ps after its centre at tt, against 3 ps before it for the
model, and flat near its centre at ss. Rebuilt offline from the lane's own decomposed pulses with
the crosstalk moved to the model's timing, the transistor eye came within about 3 mV of the
model's near the centre at every corner. The fit's victim pulse (main cursor within 0.8 mV) and
crosstalk pulse (lobe centroid within 0.4 ps, 4 to 5 % lower peak) were close to the lane's.

The lane bench now takes the victim's launch phase at the TX pad as the forwarded clock's rising
phase at `rxc_pad` in its tx_timing run less the fit's `clock_phase`, and places the aggressors
from there (`lane.victim_launch_phase`). The wire-load bench, which runs the same lane, takes it
too. The lane bench at tt, ss and ff on commit a0f306c (single bench runs on a shared machine, not
CI, schematic) put the victim's launch 2.86 ps after the 0101 crossing at tt and printed:

| Lane figure | tt | ss | ff |
|---|---|---|---|
| errors, bits compared | 0, 152 | 0, 160 | 0, 152 |
| eye height (mV), CI run of 2ea08e5 | 222.18 (219.39) | 198.84 (205.24) | 233.09 (241.50) |
| model's eye height against the lane's (%) | 1.91 | 3.91 | 2.07 |
| sampling instants of CK and CKB from the eye centre (ps) | 1.40, 1.19 | 2.72, 2.41 | 0.97, 1.02 |
| margin, transistors and model (mV) | 201.38, 211.54 | 160.86, 175.22 | 216.86, 223.89 |
| margin_agreement (%), CI run of 2ea08e5 | 5.05 (18.89) | 8.93 (15.55) | 3.24 (21.52) |
| `cpu_s` | 1,303 | 1,224 | 1,384 |

The model's eye and margin hardly moved, and the transistor eye took the model's shape. What
is left of the margin gap is mostly the instants: the lane's CK still trails the model's at the
same setting by 1.4 to 1.9 ps, which the trapezoid at the pad of the fit's clock path explains at
ss and tt and half of at ff (above). The walk-table shift onto held settings was not tried again
on top of this fix.

## Logic layout flow

**Word-clock ports held to the phase window.** The first constraints gave ck500 a source latency
of 0 to 100 ps (early and late) against ck2. The window then applied to every port timed on
ck500 as well: hold at the 512 `tx_payload` inputs needed the late 100 ps plus the tree, and the
clock-tree stage's hold repair stopped with RSZ-0060 (maximum buffer count) after 9,466 hold
buffers, still 120 ps short. The phase is now a fixed 50 ps of latency with 50 ps of inter-clock
uncertainty between ck500 and ck2 only, and the host-side ports count from the tree's mean
arrival, so that the window reaches only the paths between the two clocks.

**Bytes to the serialiser later than its capture edge at ss.** The serialiser's 8:4 stage takes
`d` on falling c2, half a byte clock after the rising ck2 at the logic's port, and the lane bench
drives `d` one kit flip-flop delay after that rising edge, as if the logic's byte flops sat on the
die's ck2 pin. In the routed logic they sit behind a tree of about 1,300 sinks. After the clock
trees of the third flow run (slow corner, placement parasitics) `tx_d[115]` left its flop 168 ps
after the port edge, arrived at the port at 321 ps (flop 96 ps, inverter 24 ps, output buffer
33 ps) and missed the 190 ps that the constraint leaves by 131 ps. Repair cannot recover it, since
even a flop at the port would need about 150 ps at ss. It is open: a capture on the next rising
c2 would centre the die's window on the logic's whole spread of arrivals across corners (about
170 to 320 ps after the port edge), at half a byte clock more latency in the serialiser.

**Layout fault routing without end.** The fault's starved global route (layer adjustment 0.75)
ended in 60 s with 18,106 overflow on a placement without clock trees. On the routed flow's
copy, with clock trees built, the router dropped the non-default rule of one clock net at a time
under congestion (GRT-0273) and ran its 10 congestion iterations again after each, 12 rounds in
896 s, so `-congestion_iterations` alone does not bound it. Its table then showed 36,014
overflow, and the incremental route after repair stopped the stage on GRT-0116, a crash for the
bench. `run.py` now reads that error as a stop with overflow. The round count is open: a tree
without non-default rules would end it, and has to be checked against the clean run's routing.
