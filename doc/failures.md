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
