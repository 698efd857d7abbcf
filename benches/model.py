"""Model bench: block runs at the corner, the lane model's parameter file, then the logic on the model."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cal_offset  # noqa: E402
import delay  # noqa: E402
import lane  # noqa: E402
import modelrun  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from calsearch import find_codes  # noqa: E402
from measure import CLOCK_PERIOD, EDGE, UI, BenchError  # noqa: E402

BITS = 6
WORKERS = 4     # block runs at once, each a single-threaded ngspice or compiler process

# (supply as a fraction of the corner's, temperature in C), in the parameter file's order
CONDITIONS = [(1.0, 0.0), (1.0, 100.0), (0.95, 0.0), (0.95, 100.0)]

# parameter file records in their order, with their counts
PARAMETERS = [
    ("corner_vdd", 1), ("corner_temp", 1), ("ui", 1),
    ("pu_g", 4 * (BITS + 1)), ("pd_g", 4 * (BITS + 1)), ("term_ratio", 1),
    ("pulse_victim", 256), ("pulse_fext", 256), ("cal_swing", 1), ("clock_phase", 1),
    ("aperture", 1), ("aperture_ckb", 1), ("aperture_mon", 1),
    ("delay", 128), ("ckb_skew", 128), ("mon_delay", 128), ("delay_settings", 5), ("delay_cond", 20),
    ("sampler_offset", 10), ("cmp_hi_offset", 10), ("cmp_lo_offset", 10), ("xtalk_skew", 1),
    ("series_ohm", 1), ("stop_setting", 1),
]

STOP_NONE = 128                 # stop_setting when no setting stops the clock

# The RX die's samplers by instance, for the lane fit's apertures on the die's own draw
DIE_SAMPLERS = {"aperture": "xsample_ck", "aperture_ckb": "xsample_ckb", "aperture_mon": "xmon_sample"}


# leg conductances

def code_pins():
    return " ".join("%s%d" % (side, bit) for side in ("pu", "pd") for bit in reversed(range(BITS)))


def leg_codes():
    """Code 0, then each single bit."""
    return [0] + [1 << bit for bit in range(BITS)]


LEG_BODY = """
vsup vdd 0 {vdd}
vdin din 0 {vdd}
vforce pad 0 {0.75*vdd}
%(codes)s
xdrv din pad %(pins)s vdd 0 tx_driver

* as in calsearch's driver deck, which ran for minutes in gmin stepping at ff without it
.option klu rshunt=1e12
"""


def code_lines(side, code, value):
    return ["alter v%s%d dc = %g" % (side, bit, value if (code >> bit) & 1 else 0)
            for bit in range(BITS)]


def leg_control(vdd):
    """Operating points of each side at code 0 and each bit, at the four conditions.

    One driver is stepped through the codes by alter. One driver for every side and code
    in a single operating point gave the same currents and took twice as long at tt.
    """
    lines = ["let current = 0"]
    for index, (scale, temp) in enumerate(CONDITIONS):
        supply = scale * vdd
        lines += ["option temp=%g" % temp, "alter vsup dc = %g" % supply]
        for side, din, pad in (("pu", supply, 0.75 * supply), ("pd", 0.0, 0.25 * supply)):
            other = "pd" if side == "pu" else "pu"
            lines += ["alter vdin dc = %g" % din, "alter vforce dc = %g" % pad]
            lines += code_lines(other, 0, supply)
            for code in leg_codes():
                lines += code_lines(side, code, supply)
                lines += ["op", "let current = i(vforce)",
                          'echo "leg %s %d %d $&current"' % (side, index, code)]
    return lines


def read_legs(log, vdd):
    """Conductance table of each side, (condition, [g0, bit 0 .. bit 5]), from the echoed currents."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["leg"]:
            continue
        if len(words) != 5:
            raise BenchError("garbled leg line %r" % line)
        found[(words[1], int(words[2]), int(words[3]))] = float(words[4])
    tables = {}
    for side, sign in (("pu", 1.0), ("pd", -1.0)):
        rows = []
        for index, (scale, _) in enumerate(CONDITIONS):
            missing = [code for code in leg_codes() if (side, index, code) not in found]
            if missing:
                raise BenchError("%s legs at condition %d: codes %s not printed" % (side, index, missing))
            currents = [sign * found[(side, index, code)] for code in leg_codes()]
            rows.append(measure.leg_conductances(currents, 0.25 * scale * vdd))
        tables[side] = np.array(rows)
    return tables


def leg_conductances(cor, folder):
    codes = "\n".join("v%s%d %s%d 0 0" % (side, bit, side, bit) for side in ("pu", "pd")
                      for bit in range(BITS))
    body = LEG_BODY % {"codes": codes, "pins": code_pins()}
    text = spicerun.deck(cor, "driver leg conductances at the calibration points", body,
                         leg_control(cor["vdd"]), levels=["tx_driver.sp"])
    return read_legs(spicerun.run(text, folder, "legs"), cor["vdd"])


# RX termination against the driver

TERM_BODY = """
vsup vdd 0 {vdd}
vhigh din_high 0 {vdd}
vlow din_low 0 0
vhalf half 0 {vdd/2}
%(codes)s

* driver at its calibration points, each termination array alone at mid-rail
vforce_high pad_high 0 {0.75*vdd}
vforce_low pad_low 0 {0.25*vdd}
xhigh din_high pad_high %(pins)s vdd 0 tx_driver
xlow din_low pad_low %(pins)s vdd 0 tx_driver
vterm_pu term_pu half 0
vterm_pd term_pd half 0
xterm_pu term_pu vdd %(term_pu)s vdd 0 rx_term
xterm_pd term_pd vdd %(term_pd)s vdd 0 rx_term
.option klu rshunt=1e12
"""


def termination_ratio(cor, folder, codes):
    """Conductance of each RX termination array at mid-rail over the driver's at its calibration point."""
    pullup, pulldown = codes
    levels = []
    for side, code in (("pu", pullup), ("pd", pulldown)):
        levels += ["v%s%d %s%d 0 %s" % (side, bit, side, bit, "{vdd}" if (code >> bit) & 1 else "0")
                   for bit in range(BITS)]
    pins_pu = " ".join("pu%d" % bit for bit in reversed(range(BITS)))
    pins_pd = " ".join("pd%d" % bit for bit in reversed(range(BITS)))
    off = " ".join(["0"] * BITS)
    body = TERM_BODY % {"codes": "\n".join(levels), "pins": code_pins(),
                        "term_pu": "%s %s" % (pins_pu, off), "term_pd": "%s %s" % (off, pins_pd)}
    control = ["op",
               "let drive_pu = i(vforce_high) / (0.25 * v(vdd))",
               "let drive_pd = -i(vforce_low) / (0.25 * v(vdd))",
               "let term_pu = i(vterm_pu) / (0.5 * v(vdd))",
               "let term_pd = -i(vterm_pd) / (0.5 * v(vdd))",
               "print drive_pu drive_pd term_pu term_pd"]
    text = spicerun.deck(cor, "RX termination against the driver at the calibrated codes", body,
                         control, levels=["tx_driver.sp", "rx_term.sp"])
    found = spicerun.measures(spicerun.run(text, folder, "termination"))
    names = ["drive_pu", "drive_pd", "term_pu", "term_pd"]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("termination deck: %s not printed" % ", ".join(missing))
    return measure.conductance_ratios([found["term_pu"], found["term_pd"]],
                                      [found["drive_pu"], found["drive_pd"]])


# pulses through the long channel from the transistor TX die

ONE_SHOT = "OAI21xp5_ASAP7_75t_R"
BUFFER = "INVx2_ASAP7_75t_R"
PULSE_STEP = 2e-12
PULSE_TRIGGER = 2.6e-9      # d0 carries one 1 from the next TX ck2 edge
STEP_TRIGGER = 4.1e-9       # every d line high from the next edge, whole words after the lone 1
SERIALISER = 1.05e-9        # word flop edge to the TX pad, longest
PULSE_UI = 16
PER_UI = 16
BEFORE = 0.3e-9             # settled level just ahead of a launch
SETTLED = 1.0e-9            # a step is flat this long after its launch
FLAT_V = 2e-3               # a settled level moves less than this
WIDTH_TOLERANCE = 10e-12    # the lone bit's width at the TX pad about 1 UI
PULSE_STOP = STEP_TRIGGER + measure.WORD_PERIOD + SERIALISER + SETTLED + 0.15e-9

FEXT_LAUNCH = 0.1e-9
FEXT_STEP = FEXT_LAUNCH + 1.2e-9
FEXT_STOP = FEXT_STEP + SETTLED + 0.15e-9
FEXT_MAX_STEP = 1e-12


def word_inputs():
    """Kit gates on TX ck2: one 1 on d0 after the first trigger, all ones after the second.

    Flops A and B make d0 high for exactly the ck2 cycle after trigger A is first seen
    (A and not the A of the cycle before), so a trigger next to a clock edge only moves
    the bit by a word. Flop S holds every d line high from its own trigger on.
    """
    return "\n".join([
        "* word inputs from kit gates on TX ck2: a lone 1 on d0, then a step on every line",
        "Vtrigger_a trigger_a 0 PWL(0 0 %gp 0 %gp {vdd})" % (PULSE_TRIGGER * 1e12, (PULSE_TRIGGER + EDGE) * 1e12),
        "Vtrigger_s trigger_s 0 PWL(0 0 %gp 0 %gp {vdd})" % (STEP_TRIGGER * 1e12, (STEP_TRIGGER + EDGE) * 1e12),
        "Xflop_a 0 hi ck2_tx trigger_a a_n %s" % lane.FLOP,
        "Xflop_b 0 hi ck2_tx a_n a_last %s" % lane.FLOP,
        "Xflop_s 0 hi ck2_tx trigger_s s_n %s" % lane.FLOP,
        "Xpulse a_n 0 hi a_last s_n d0 %s" % ONE_SHOT,
        "Xstep 0 hi s_n s %s" % BUFFER,
        "\n".join("Vd%d d%d s 0" % (k, k) for k in range(1, 8)),
    ])


def rx_data_loads(codes):
    """RX data pad with pad_esd and rx_term as in the lane, and the input load of sastune_rx.

    The three samplers stay in their reset phase (clock low), so they load din with their
    input pairs and add no kickback.
    """
    return "\n".join([
        "* RX data pad, termination on the calibrated codes",
        "Xrxpad_data rxd_pad 0 pad_esd",
        "Xrxterm_data rxd_pad hi %s vdd_rx 0 rx_term" % term_pins(codes),
        "",
        "* sampler input as in sastune_rx, samplers held in reset",
        "Rroute rxd_pad din {10*rfactor}",
        "Cdin din 0 {cwire}",
        "Xvref vref vdd_rx 0 rx_vref",
        "Xsample_ck din vref 0 even evenb vdd_rx 0 rx_sampler",
        "Xsample_ckb din vref 0 odd oddb vdd_rx 0 rx_sampler",
        "Xmon_sample din vref 0 mon mon_b vdd_rx 0 rx_sampler",
    ])


def rx_clock_loads(codes):
    return "\n".join([
        "* RX clock pad, termination and clock receiver",
        "Xrxpad_clock rxc_pad 0 pad_esd",
        "Xrxterm_clock rxc_pad hi %s vdd_rx 0 rx_term" % term_pins(codes),
        "Xclkrx rxc_pad ck_received ck_receivedb vdd_rx 0 rx_clkrx",
        "Cw1 ck_received 0 {cwire}",
        "Cw2 ck_receivedb 0 {cwire}",
    ])


def term_pins(codes):
    return " ".join(lane.level(lane.code_bit(code, bit)) for code in codes for bit in reversed(range(BITS)))


PULSE_PROBES = ["v(txd_pad)", "v(din)", "v(txc_pad)", "v(rxc_pad)"]
REPLICA = re.compile(r"^Xcal\s.*\n(\+.*\n)*", re.MULTILINE | re.IGNORECASE)


def without_replica(levels):
    """LEVELS with the TX die's replica driver and comparators taken out of its copy.

    The replica holds its level on ideal supplies and touches no net of the pulse run,
    but its FinFETs cost as much as switching ones.
    """
    out = []
    for path in levels:
        path = Path(path)
        if path.name == "sastune_tx.sp":
            text, count = REPLICA.subn("", path.read_text())
            if count != 1:
                raise BenchError("%s holds %d calibration blocks, 1 expected" % (path, count))
            path.write_text(text)
        out.append(path)
    return out


def idle_calibration_port(cor):
    return "\n".join([
        "* calibration port without the replica: 50 Ohm to mid-rail, the ck500 load kept",
        "Rcal cal_pad mid 50",
        "Xload_ck500 0 hi ck500_tx ck500_tx_load %s" % lane.LOAD,
    ])


def pulse_run(cor, folder, codes):
    """The TX die sends a lone 1 on d0 and then a step, the aggressors quiet."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    cells = lane.merged_kit_cells([lane.FLOP, lane.LOAD, ONE_SHOT, BUFFER], folder)
    body = "\n\n".join([
        lane.common(cor),
        idle_calibration_port(cor),
        lane.tx(codes),
        word_inputs(),
        lane.channels(lane.aggressor_patterns(0.0, PULSE_STOP, quiet=True), cor["vdd"]),
        rx_data_loads(codes),
        rx_clock_loads(codes),
        ".save %s" % " ".join(PULSE_PROBES),
    ])
    control = spicerun.transient(PULSE_STEP, PULSE_STOP, PULSE_PROBES, "pulses.dat")
    text = spicerun.deck(cor, "transistor TX pulses through the long channel", body, control,
                         levels=without_replica(lane.held_levels(cor, folder)), extra=[cells])
    spicerun.run(text, folder, "pulses", timeout_min=90)
    data = spicerun.read_wrdata(Path(folder) / "pulses.dat", PULSE_PROBES, stop=PULSE_STOP)
    data["time"] = data.pop("scale")
    return data


FEXT_PROBES = ["v(din)", "v(a1tx)", "v(a1rx)"]


def fext_run(cor, folder, codes):
    """Aggressor 1 sends a lone bit and then a step, as the lane's bench aggressors do.

    The victim's TX end is its pad and 50 Ohm to mid-rail, the calibrated driver's
    impedance holding a level. Its RX end is loaded as in pulse_run.
    """
    starts = np.array([0.0, FEXT_LAUNCH, FEXT_LAUNCH + UI, FEXT_STEP])
    aggressors = [(starts, np.array([0, 1, 0, 1])), (np.array([0.0]), np.array([0]))]
    # the data trace and its aggressors alone, since the clock trace has no ends here
    channels = lane.channels(aggressors, cor["vdd"]).split("\n\n")[0]
    if "Xdata_trace" not in channels or "Xclock_trace" in channels:
        raise BenchError("lane.channels no longer starts with the data trace alone")
    body = "\n\n".join([
        "\n".join([".option klu", "Vrx vdd_rx 0 {vdd}", "Vbench hi 0 {vdd}", "Vmid mid 0 {vdd/2}"]),
        "* victim TX end\nXtxpad_data txd_pad 0 pad_esd\nRtx txd_pad mid 50",
        channels,
        rx_data_loads(codes),
        ".save %s" % " ".join(FEXT_PROBES),
    ])
    control = spicerun.transient(FEXT_MAX_STEP, FEXT_STOP, FEXT_PROBES, "fext.dat", uic=False)
    text = spicerun.deck(cor, "far-end crosstalk of one bench aggressor", body, control,
                         levels=["chan_long.sp", "rx_term.sp"])
    spicerun.run(text, folder, "fext")
    data = spicerun.read_wrdata(Path(folder) / "fext.dat", FEXT_PROBES, stop=FEXT_STOP)
    data["time"] = data.pop("scale")
    return data


# RX clock path

CLOCK_STEP = 2e-12
CLOCK_SETTINGS = [0, 32, 64, 96, 127]
# Settings held at each condition. The shift from the corner is linear in the setting to
# 0.36 ps between them at tt (the five held settings of a full condition run), so 32 and
# 96 are interpolated.
HELD_SETTINGS = [0, 64, 127]
HOLD = 12 * CLOCK_PERIOD    # longer than the slowest path, so that some edges pass one setting whole
HOLD_SKIP = 2 * CLOCK_PERIOD
HOLD_SPREAD = 2e-12         # the last edges of one held setting agree this well once settled


def clock_run(cor, folder, name, vdd, lines, stop, temp=None, seed=None):
    """The delay bench's clock path run, at the lane's 2 ps step (1 ps again after an abort).

    With SEED the path carries the lane's RX die's draw of that seed.
    """
    return delay.simulate(cor, folder, name, vdd, lines, stop, temp, CLOCK_STEP, seed)


# The walk in one run: each part of a split walk settles 3.5 ns of its own, which cost a
# third more CPU time in four parts.
WALK_SEGMENTS = [0, delay.LINES]


def segment_run(cor, folder, first, last, seed=None):
    """Settings FIRST to LAST, with lines below FIRST high from the start and the rest walked up.

    With SEED the path carries the RX die's own mismatch draw of that seed.
    """
    vdd = cor["vdd"]
    on = np.full(delay.LINES, np.inf)
    on[:first] = -np.inf
    on[first:last] = delay.START + delay.SETTLE + delay.DWELL * np.arange(last - first)
    off = np.full(delay.LINES, np.inf)
    sources = []
    for line in range(delay.LINES):
        if np.isfinite(on[line]):
            sources.append(delay.line_source(line, vdd, on[line], off[line]))
        else:
            sources.append("vdly%d dly%d 0 %g" % (line, line, vdd if on[line] < 0 else 0.0))
    stop = on[last - 1] + delay.TAIL
    time, data = clock_run(cor, folder, "walk%03d" % first, vdd, "\n".join(sources), stop, seed=seed)

    launch, table = delay.path_times(time, data, vdd, after=delay.START + delay.SETTLE - 6 * CLOCK_PERIOD)
    settings, clean = measure.settings_seen(delay.passage_at_lines(table), on, off, delay.GUARD)
    # The run can end between a CK edge and the CKB edge after it, so that last CK edge has
    # no spacing and is left out of the CKB table.
    ckb = measure.crossings(time, data[delay.probe("ckb")], vdd / 2, "rise")
    followed = table[:, -1] < ckb.max()
    spacing = np.full(followed.size, np.nan)
    spacing[followed] = measure.following_spacing(table[followed, -1], ckb, CLOCK_PERIOD)
    return table[:, -1] - launch, settings, clean, time, data, spacing - UI


def clock_walk(cor, segments):
    """Pad to CK delay at every setting from the walk's runs, with the CK edge and the settling
    measured on the first, which starts at setting 0."""
    found = [segment.result() for segment in segments]
    delays = measure.setting_table(np.concatenate([part[0] for part in found]),
                                   np.concatenate([part[1] for part in found]),
                                   np.concatenate([part[2] for part in found]), delay.LINES)
    time, data = found[0][3], found[0][4]
    first_on = delay.START + delay.SETTLE
    spacing = np.concatenate([part[5] for part in found])
    ckb_skew = measure.setting_table(spacing, np.concatenate([part[1] for part in found]),
                                     np.concatenate([part[2] for part in found]) & np.isfinite(spacing),
                                     delay.LINES)

    # CK edge, 0 to 100%, from its 20 to 80% times at setting 0
    late = (time > first_on - 4 * CLOCK_PERIOD) & (time < first_on)
    edges = measure.transition_times(time[late], data[delay.probe("ck")][late])

    # settling of the AC-coupled receiver from the clock's first edge at the pad
    pad = measure.crossings(time, data[delay.probe("pad")], cor["vdd"] / 2, "rise")
    ck = measure.crossings(time, data[delay.probe("ck")], cor["vdd"] / 2, "rise")
    settled = measure.settled_from(ck[ck < first_on], CLOCK_PERIOD, lane.SETTLED)
    return delays, float(np.mean(edges)) / 0.6, settled - pad[0], ckb_skew


def clock_condition(cor, folder, name, vdd, temp):
    """Pad to CK delay at HELD_SETTINGS at supply VDD and TEMP, each setting in its own run.

    Each setting is held from start-up and judged on the edges launched over HOLD after the
    walk's settling time. A jump of 63 settings within one run had not settled in 12 clock
    periods at ss with the couplers ahead of every fourth stage, while a start-up at the
    setting settles as the walk's first setting does.
    """
    settled = delay.START + delay.SETTLE
    # the tail lets the heaviest setting's edges arrive, over 1 ns late at 0.95 vdd at ss
    window = (settled, settled + HOLD + delay.TAIL)
    delays = []
    for setting in HELD_SETTINGS:
        sources = ["vdly%d dly%d 0 %g" % (line, line, vdd * lane.delay_level(setting, line))
                   for line in range(delay.LINES)]
        time, data = clock_run(cor, folder, "%s_%03d" % (name, setting), vdd, "\n".join(sources),
                               window[1], temp)
        # edges are traced along the line from the walk's settling on, as in the walk
        launch, table = delay.path_times(time, data, vdd, after=settled - 6 * CLOCK_PERIOD)
        delays += list(measure.held_delays(launch, table[:, -1], [window], HOLD_SKIP, HOLD_SPREAD))
    return np.array(delays)


# sampler aperture and offsets

APERTURE_SPAN = 30e-12      # data step tried this far either side of the clock crossing
APERTURE_TRIES = 12
APERTURE_CYCLES = 3         # clock edges ahead of the judged one
APERTURE_STEP = 0.25e-12
READ_AFTER = 100e-12        # decision read this long after the judged edge, before the next one
CLOCK_DELAY = 20e-12

OFFSET_SPAN = 0.05
OFFSET_TRIES = 12
SEEDS = range(1, 11)

APERTURE_BODY = """
vsup vdd 0 {vdd}
vref vref 0 {vdd/2}
vck ck 0 pulse(0 {vdd} %(delay)g %(edge)g %(edge)g %(width)g %(period)g)

* Data steps centred on the time held by vat_rise and vat_fall (ps), from the low to
* the high far-end level and back. B sources set no breakpoints, so the ramp's corners
* rest on the run's 0.25 ps largest step.
vat_rise at_rise 0 0
vat_fall at_fall 0 0
brise din_rise 0 V = %(low)g + %(swing)g*min(max((time*1e12 - v(at_rise))/%(ramp)g + 0.5, 0), 1)
bfall din_fall 0 V = %(high)g - %(swing)g*min(max((time*1e12 - v(at_fall))/%(ramp)g + 0.5, 0), 1)

xrise din_rise vref ck q_rise qb_rise vdd 0 aperture_sampler
xfall din_fall vref ck q_fall qb_fall vdd 0 aperture_sampler
cw1 q_rise 0 {cwire}
cw2 qb_rise 0 {cwire}
cw3 q_fall 0 {cwire}
cw4 qb_fall 0 {cwire}
"""


def judged_edge(edge):
    """Crossing time of the rising clock edge that the bisections judge."""
    return CLOCK_DELAY + APERTURE_CYCLES * CLOCK_PERIOD + edge / 2


def aperture_control(vdd, edge):
    # The bisection runs on whole units of the span over 2**tries, so that the echoed tries
    # are exact integers and the replay can check every one.
    crossing = judged_edge(edge) * 1e12
    unit = APERTURE_SPAN * 1e12 / 2 ** APERTURE_TRIES
    lines = ["let step = 0"]
    for side in ("rise", "fall"):
        lines += ["let %s_low = %d" % (side, -2 ** APERTURE_TRIES), "let %s_high = %d" % (side, 2 ** APERTURE_TRIES),
                  "let %s_try = 0" % side, "let %s_at = 0" % side]
    lines.append("while step < %d" % APERTURE_TRIES)
    for side in ("rise", "fall"):
        lines += ["  let %s_try = (%s_low + %s_high) / 2" % (side, side, side),
                  "  let %s_at = %s_try * %.12g + %.12g" % (side, side, unit, crossing),
                  "  alter vat_%s dc = $&%s_at" % (side, side)]
    read = judged_edge(edge) + READ_AFTER
    lines.append("  tran %g %g" % (APERTURE_STEP, read + 10 * APERTURE_STEP))
    for side, took in (("rise", ">"), ("fall", "<")):
        # a sampler that took the new level saw the step ahead of its instant
        lines += ["  meas tran out_%s find v(q_%s) at=%g" % (side, side, read),
                  '  echo "try_%s $&step $&%s_try $&out_%s"' % (side, side, side),
                  "  if out_%s %s %g" % (side, took, vdd / 2),
                  "    let %s_low = %s_try" % (side, side),
                  "  else",
                  "    let %s_high = %s_try" % (side, side),
                  "  end"]
    return lines + ["  let step = step + 1", "end"]


def read_tries(log, name, count):
    """(value tried, output) of each line 'NAME step tried output' in LOG, in order."""
    steps = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == [name]:
            if len(words) != 4:
                raise BenchError("garbled line %r" % line)
            steps.append((float(words[2]), float(words[3])))
    if len(steps) != count:
        raise BenchError("%s: %d of %d bisection steps" % (name, len(steps), count))
    return steps


def aperture(cor, folder, clock_edge, data_edge, levels, instance="xsample_ck", seed=None):
    """Sampling instant after the clock's mid crossing, mean of a rising and a falling data step.

    CLOCK_EDGE is the 0 to 100% time of the sampler clock, DATA_EDGE that of the data step
    and LEVELS its low and high level. With SEED both copies of the sampler carry the RX
    die's draw of its INSTANCE (for example xsample_ckb), the same offsets as in the lane.
    """
    vdd = cor["vdd"]
    low, high = levels
    body = APERTURE_BODY % {"delay": CLOCK_DELAY, "edge": clock_edge, "width": UI - clock_edge,
                            "period": CLOCK_PERIOD, "low": low, "high": high, "swing": high - low,
                            "ramp": data_edge * 1e12}
    wrapper = "\n".join([".subckt aperture_sampler d r c q qb vdd vss",
                         "%s d r c q qb vdd vss rx_sampler" % instance, ".ends"])
    roots = {"xrise.": "rx", "xfall.": "rx"} if seed is not None else None
    text = spicerun.deck(cor, "rx_sampler aperture, data steps swept against the clock",
                         wrapper + "\n" + body, aperture_control(vdd, clock_edge), levels=[],
                         seed=seed, roots=roots)
    log = spicerun.run(text, folder, "aperture")
    instants = []
    for side, took_new in (("rise", 1), ("fall", 0)):
        unit = APERTURE_SPAN / 2 ** APERTURE_TRIES
        steps = [(tried * unit, int(measure.logic_level(out, vdd) == took_new))
                 for tried, out in read_tries(log, "try_" + side, APERTURE_TRIES)]
        instants.append(measure.bisect_instant(steps, -APERTURE_SPAN, APERTURE_SPAN))
    return float(np.mean(instants)), instants


SAMPLER_BODY = """
vsup vdd 0 {vdd}
vin din 0 {vdd/2}
xvref vref vdd 0 rx_vref
vck ck 0 pulse(0 {vdd} %(delay)g %(edge)g %(edge)g %(width)g %(period)g)
xsample_ck din vref ck q qb vdd 0 rx_sampler
cw1 q 0 {cwire}
cw2 qb 0 {cwire}
"""


def sampler_control(vdd, edge):
    """Bisection of din about mid-rail, in whole units as in aperture_control.

    Mid-rail and not vref is the reference, so that the offset of rx_vref counts with the
    sampler's, as the lane model's decision takes it.
    """
    read = judged_edge(edge) + READ_AFTER
    return [
        "let low = %d" % -2 ** OFFSET_TRIES, "let high = %d" % 2 ** OFFSET_TRIES, "let try = 0",
        "let level = 0", "let step = 0",
        "while step < %d" % OFFSET_TRIES,
        "  let try = (low + high) / 2",
        "  let level = try * %.12g + %.12g" % (OFFSET_SPAN / 2 ** OFFSET_TRIES, vdd / 2),
        "  alter vin dc = $&level",
        "  tran %g %g" % (APERTURE_STEP * 4, read + 10 * APERTURE_STEP),
        "  meas tran out find v(q) at=%g" % read,
        '  echo "try_sampler $&step $&try $&out"',
        "  if out > %g" % (vdd / 2),
        "    let high = try",
        "  else",
        "    let low = try",
        "  end",
        "  let step = step + 1",
        "end",
    ]


def references(log):
    """Ladder taps that cal_offset's deck echoes as 'ref_hi' and 'ref_lo'."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] in (["ref_hi"], ["ref_lo"]):
            if len(words) != 2:
                raise BenchError("garbled line %r" % line)
            found[words[0][4:]] = float(words[1])
    if sorted(found) != ["hi", "lo"]:
        raise BenchError("ladder taps printed: %s" % ", ".join(sorted(found)))
    return found


def offsets(cor, folder, clock_edge, seeds=SEEDS, roots=None):
    """Input offsets over the mismatch SEEDS: rx_sampler against mid-rail, the comparators
    against 3/4 and 1/4 VDD. ROOTS, when given, keys the sampler deck's draw, whose
    sampler and reference carry their names inside sastune_rx."""
    vdd = cor["vdd"]
    found = {"sampler": [], "hi": [], "lo": []}
    for seed in seeds:
        body = SAMPLER_BODY % {"delay": CLOCK_DELAY, "edge": clock_edge, "width": UI - clock_edge,
                               "period": CLOCK_PERIOD}
        text = spicerun.deck(cor, "rx_sampler offset, seed %d" % seed, body,
                             sampler_control(vdd, clock_edge), levels=[], seed=seed, roots=roots)
        log = spicerun.run(text, folder, "sampler_seed%02d" % seed)
        unit = OFFSET_SPAN / 2 ** OFFSET_TRIES
        tries = [(tried * unit, out) for tried, out in read_tries(log, "try_sampler", OFFSET_TRIES)]
        found["sampler"].append(measure.bisect_trip(tries, OFFSET_SPAN, vdd))

        text = spicerun.deck(cor, "calibration comparator offset, seed %d" % seed, cal_offset.BODY,
                             cal_offset.control(), levels=[], seed=seed)
        log = spicerun.run(text, folder, "comparator_seed%02d" % seed)
        trips = cal_offset.trips(log, vdd)
        taps = references(log)
        found["hi"].append(taps["hi"] - 0.75 * vdd + trips["hi"])
        found["lo"].append(taps["lo"] - 0.25 * vdd + trips["lo"])
    return {name: np.array(values) for name, values in found.items()}


# pulse run measurements

def victim_figures(cor, data):
    """Victim pulse, DC swing and forwarded clock phase from the pulse run."""
    time = data["time"]
    vdd = cor["vdd"]
    after_load = time > lane.CODE_LOAD + 0.5e-9
    pad = data["v(txd_pad)"]

    # rough events at mid-rail: the lone bit rises and falls, then the step rises
    rises = measure.crossings(time[after_load], pad[after_load], vdd / 2, "rise")
    falls = measure.crossings(time[after_load], pad[after_load], vdd / 2, "fall")
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise BenchError("the TX pad crosses mid-rail rising at %s ns and falling at %s ns, not"
                         " one lone bit and a step" % (np.round(rises * 1e9, 3), np.round(falls * 1e9, 3)))
    if rises[1] - rises[0] < PULSE_UI * UI + BEFORE:
        raise BenchError("the step leaves %.3f ns after the lone bit, inside its pulse response"
                         % ((rises[1] - rises[0]) * 1e9))
    if rises[1] + SETTLED > time[-1] - UI:
        raise BenchError("the step leaves at %.3f ns, too late to settle in the run" % (rises[1] * 1e9))

    # launch references at the TX pad
    pad_low = measure.settled_level(time, pad, rises[0] - BEFORE, rises[0] - 2 * UI, FLAT_V)
    pad_high = measure.settled_level(time, pad, rises[1] + SETTLED, time[-1], FLAT_V)

    # The lone bit's width is taken at the pad's own 50% level, because the driver's codes
    # need not centre its levels on mid-rail.
    middle = (pad_low + pad_high) / 2
    window = (time > rises[0] - UI) & (time < falls[0] + UI)
    up = measure.crossings(time[window], pad[window], middle, "rise")
    down = measure.crossings(time[window], pad[window], middle, "fall")
    if up.size != 1 or down.size != 1 or abs(down[0] - up[0] - UI) > WIDTH_TOLERANCE:
        raise BenchError("the lone bit at the TX pad crosses its 50%% level rising at %s ps and"
                         " falling at %s ps, not one UI apart"
                         % (np.round(up * 1e12, 1), np.round(down * 1e12, 1)))
    launch = measure.launch_reference(time, pad, pad_low, pad_high, rises[0] - UI, rises[0] + UI)
    step = measure.launch_reference(time, pad, pad_low, pad_high, rises[1] - UI, rises[1] + UI)

    # far-end levels and the normalised pulse
    din = data["v(din)"]
    low = measure.settled_level(time, din, launch - BEFORE, launch, FLAT_V)
    high = measure.settled_level(time, din, step + SETTLED, time[-1], FLAT_V)
    victim = measure.pulse_samples(time, din, launch, low, high - low, UI / PER_UI, PER_UI * PULSE_UI)
    data_edge = measure.rise_time(time, din, low, high, step) / 0.6

    # The lone bit must be an even one, leaving with a rising edge of the forwarded clock.
    near = (time > launch - 1e-9) & (time < launch + 1e-9)
    clock_rises = {}
    for probe in ("v(txc_pad)", "v(rxc_pad)"):
        wave = data[probe][near]
        clock_rises[probe] = measure.crossings(time[near], wave, (wave.max() + wave.min()) / 2, "rise")
        if clock_rises[probe].size < 8:
            raise BenchError("the forwarded clock at %s has %d rising edges around the lone bit"
                             % (probe, clock_rises[probe].size))
    tx_phase = measure.phase_of(clock_rises["v(txc_pad)"] - launch, CLOCK_PERIOD)
    if UI / 2 < tx_phase < CLOCK_PERIOD - UI / 2:
        raise BenchError("the lone bit leaves %.1f ps after a rising edge of the forwarded clock,"
                         " so it is not an even bit" % (tx_phase * 1e12))
    clock_phase = measure.phase_of(clock_rises["v(rxc_pad)"] - launch, CLOCK_PERIOD)

    return {"victim": victim, "swing": high - low, "low": low, "high": high,
            "clock_phase": clock_phase, "data_edge": data_edge, "tx_clock_phase": tx_phase}


def fext_figures(data):
    """FEXT pulse at the victim's sampler input over the aggressor's own far-end swing."""
    time = data["time"]
    near_end, far_end, din = data["v(a1tx)"], data["v(a1rx)"], data["v(din)"]
    quiet = (0.0, FEXT_LAUNCH - UI)
    high = (FEXT_STEP + SETTLED, time[-1])
    near_low = measure.settled_level(time, near_end, *quiet, FLAT_V)
    near_high = measure.settled_level(time, near_end, *high, FLAT_V)
    launch = measure.launch_reference(time, near_end, near_low, near_high,
                                      FEXT_LAUNCH - UI, FEXT_LAUNCH + UI)
    swing = (measure.settled_level(time, far_end, *high, FLAT_V)
             - measure.settled_level(time, far_end, *quiet, FLAT_V))
    base = measure.settled_level(time, din, *quiet, FLAT_V)
    if launch + PULSE_UI * UI > FEXT_STEP:
        raise BenchError("the aggressor's step comes inside its pulse response")
    fext = measure.pulse_samples(time, din, launch, base, swing, UI / PER_UI, PER_UI * PULSE_UI)
    return {"fext": fext, "aggressor_swing": swing, "aggressor_delay": launch - FEXT_LAUNCH}


# parameter file

def bilinear(values, vdd, temp, corner_vdd):
    """A quantity known at the four conditions, at supply VDD and TEMP, clamped to their box."""
    values = np.asarray(values, dtype=float)
    if values.shape[0] != len(CONDITIONS):
        raise BenchError("%d conditions given, %d expected" % (values.shape[0], len(CONDITIONS)))
    x = np.clip((vdd - CONDITIONS[2][0] * corner_vdd) / ((CONDITIONS[0][0] - CONDITIONS[2][0]) * corner_vdd), 0, 1)
    y = np.clip(temp / 100.0, 0, 1)
    return (x * (1 - y) * values[0] + x * y * values[1]
            + (1 - x) * (1 - y) * values[2] + (1 - x) * y * values[3])


def code_conductance(table, code):
    """Leg-array conductance at CODE from rows of [g0, bit 0 .. bit 5]."""
    table = np.asarray(table, dtype=float)
    bits = np.array([(code >> bit) & 1 for bit in range(BITS)])
    return table[..., 0] + table[..., 1:] @ bits


def level_equations(cor, legs, ratio, codes):
    """Far-end high and low levels by the lane model's divider, driver and termination on CODES."""
    vdd, temp = cor["vdd"], cor["temp"]
    pullup = bilinear(code_conductance(legs["pu"], codes[0]), vdd, temp, vdd)
    pulldown = bilinear(code_conductance(legs["pd"], codes[1]), vdd, temp, vdd)
    term_pu, term_pd = ratio * pullup, ratio * pulldown
    high = vdd * (pullup + term_pu) / (pullup + term_pu + term_pd)
    low = vdd * term_pu / (pulldown + term_pu + term_pd)
    return high, low, 1 / pullup, 1 / pulldown


def series_ohm(cor, legs, ratio, codes, swing):
    """Series resistance between driver and termination that makes the divider's swing SWING.

    The lane model's level equations have no resistance between the pads, and the trace has
    about 26 Ohm at DC, so the swing they give is larger than the transistor run's.
    """
    vdd, temp = cor["vdd"], cor["temp"]
    pullup = bilinear(code_conductance(legs["pu"], codes[0]), vdd, temp, vdd)
    pulldown = bilinear(code_conductance(legs["pd"], codes[1]), vdd, temp, vdd)
    term = ratio * (pullup + pulldown)
    middle = vdd * ratio * pullup / term

    def divider(series):
        high = middle + (vdd - middle) / (term * (1 / pullup + series) + 1)
        low = middle - middle / (term * (1 / pulldown + series) + 1)
        return high - low

    if not 0 < swing < divider(0.0):
        raise BenchError("a swing of %.1f mV needs no series resistance or a negative one"
                         % (swing * 1e3))
    low, high = 0.0, 1e3
    for _ in range(60):
        middle_ohm = (low + high) / 2
        if divider(middle_ohm) > swing:
            low = middle_ohm
        else:
            high = middle_ohm
    return (low + high) / 2


def format_record(name, values):
    return "%s %d %s" % (name, len(values), " ".join("%.9g" % value for value in values))


def write_parameters(path, values, notes=()):
    """Parameter file of the lane model, one record a line in PARAMETERS order, NOTES as comments."""
    lines = ["# sastune lane model parameters: name count values, SI units"]
    lines += ["# %s" % note for note in notes]
    for name, count in PARAMETERS:
        if name not in values:
            raise BenchError("parameter %s is missing" % name)
        record = np.atleast_1d(np.asarray(values[name], dtype=float)).ravel()
        if record.size != count:
            raise BenchError("parameter %s has %d values, %d expected" % (name, record.size, count))
        if not np.isfinite(record).all():
            raise BenchError("parameter %s holds NaN or inf" % name)
        lines.append(format_record(name, record))
    extra = sorted(set(values) - {name for name, _ in PARAMETERS})
    if extra:
        raise BenchError("unknown parameters %s" % ", ".join(extra))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_parameters(path):
    """Records of a parameter file by name, checked against PARAMETERS for order and count."""
    records = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            count = int(words[1])
            values = np.array([float(word) for word in words[2:]])
        except (IndexError, ValueError):
            raise BenchError("garbled parameter line %r" % line[:60])
        if values.size != count:
            raise BenchError("%s: %d values, count %d" % (words[0], values.size, count))
        records.append((words[0], values))
    names = [name for name, _ in records]
    if names != [name for name, _ in PARAMETERS]:
        raise BenchError("parameter names out of order or missing: %s" % " ".join(names))
    for (name, values), (_, count) in zip(records, PARAMETERS):
        if values.size != count:
            raise BenchError("%s has %d values, %d expected" % (name, values.size, count))
    return dict(records)


# fit

def clock_conditions(cor, folder, pool):
    """Runs of the delay at CLOCK_SETTINGS at the four conditions, condition-major.

    A condition that is the corner itself (ss at 100 C, ff at 0 C) is left as None and
    takes the walk's delays.
    """
    runs = []
    for index, (scale, temp) in enumerate(CONDITIONS):
        if scale == 1.0 and temp == cor["temp"]:
            runs.append(None)
        else:
            runs.append(pool.submit(clock_condition, cor, Path(folder) / ("condition%d" % index),
                                    "condition%d" % index, scale * cor["vdd"], temp))
    return runs


def condition_table(runs, table):
    """Delays at CLOCK_SETTINGS for each condition, the corner's own from the walk TABLE.

    A run holds HELD_SETTINGS only; the settings between take the walk's delay plus the
    condition's shift from it, interpolated over the setting.
    """
    rows = []
    for run in runs:
        if run is None:
            rows.append(table[CLOCK_SETTINGS])
            continue
        shift = np.asarray(run.result()) - table[HELD_SETTINGS]
        rows.append(table[CLOCK_SETTINGS] + np.interp(CLOCK_SETTINGS, HELD_SETTINGS, shift))
    return np.array(rows)


def print_skew_table(crosstalk):
    """Peak-distortion eye against the skew of both aggressors, with the best phase at each."""
    steps = len(crosstalk.eyes_mv)
    # The pulses are normalised to the far-end swing, so the eye is a share of that swing.
    print("aggressor skew by peak distortion on the fitted pulses (eye in % of the far-end swing,"
          " best phase in UI):")
    print("  skew_ui  eye_pct  phase_ui")
    for step, (eye, phase) in enumerate(zip(crosstalk.eyes_mv, crosstalk.phases)):
        mark = "  worst" if step == round(crosstalk.skew / UI * steps) % steps else ""
        print("  %7.4f  %7.2f   %7.4f%s" % (step / steps, eye / 10, phase / steps, mark))


def fit(cor, folder, pool, wave_tb, codes=None, lane_only=False):
    """Block runs at the corner and the lane model's parameter file.

    The runs go to POOL, whose workers each hold one single-threaded ngspice run; WAVE_TB is
    the future of the built wave testbench, or None to leave out the model's own sweep. Returns the path of the parameter file and the
    fitted figures. CODES are the driver's (pull-up, pull-down) codes, found on the
    transistor replica when not given. LANE_ONLY leaves out the runs that the lane does not
    need: the supply and temperature conditions of the clock path and the ten-seed offsets.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = cor["vdd"], cor["temp"]

    # The calibration search and the walk's first runs start together, and the pulse run,
    # the longest that needs the codes, is queued first once the codes are known.
    search = pool.submit(find_codes, cor, folder / "cal") if codes is None else None
    # The lane's fit walks the clock path with the lane's RX die's own draw, so that the
    # model trains on that die's delays.
    die_seed = lane.MISMATCH_SEED if lane_only else None
    segments = [pool.submit(segment_run, cor, folder / "clock" / ("walk%03d" % first), first, last,
                            die_seed)
                for first, last in zip(WALK_SEGMENTS[:-1], WALK_SEGMENTS[1:])]
    if search is not None:
        codes = tuple(search.result()[:2])
    pulses = pool.submit(pulse_run, cor, folder / "pulses", codes)
    if lane_only:
        conditions = [None] * len(CONDITIONS)
    else:
        conditions = clock_conditions(cor, folder / "clock", pool)
    legs = pool.submit(leg_conductances, cor, folder / "legs")
    termination = pool.submit(termination_ratio, cor, folder / "termination", codes)
    fext = pool.submit(fext_run, cor, folder / "fext", codes)

    # samplers and comparators, on the CK edge of the walk's first run
    table, clock_edge, settling, ckb_skew = clock_walk(cor, segments)
    seeds = [lane.MISMATCH_SEED] if lane_only else SEEDS
    drawn = pool.submit(offsets, cor, folder / "offsets", clock_edge, seeds,
                        delay.DIE_ROOTS if lane_only else None)

    # The data step is centred on mid-rail with the far end's own swing, because the aperture
    # belongs to the sampler and must not hang on where the levels sit.
    victim = victim_figures(cor, pulses.result())
    centred = (vdd / 2 - victim["swing"] / 2, vdd / 2 + victim["swing"] / 2)
    if lane_only:
        runs = {name: pool.submit(aperture, cor, folder / ("aperture_" + instance), clock_edge,
                                  victim["data_edge"], centred, instance, die_seed)
                for name, instance in DIE_SAMPLERS.items()}
        apertures = {name: run.result() for name, run in runs.items()}
    else:
        # without mismatch the three samplers are the same cell on matched clocks
        apertures = dict.fromkeys(DIE_SAMPLERS, pool.submit(
            aperture, cor, folder / "aperture", clock_edge, victim["data_edge"], centred).result())
    instant, instants = apertures["aperture"]

    fext = fext_figures(fext.result())
    legs = legs.result()
    ratios, ratio = termination.result()
    conditions = condition_table(conditions, table)
    drawn = drawn.result()
    if lane_only:
        drawn = {name: np.repeat(values, len(SEEDS)) for name, values in drawn.items()}

    # worst aggressor skew by peak distortion on the fitted pulses, both neighbours alike
    grid = np.arange(PER_UI * PULSE_UI) * UI / PER_UI
    crosstalk = measure.worst_aggressor_skew(grid, victim["victim"], [fext["fext"], fext["fext"]],
                                             UI, samples=PER_UI)

    series = series_ohm(cor, legs, ratio, codes, victim["swing"])
    values = {
        "corner_vdd": vdd, "corner_temp": temp, "ui": UI,
        "pu_g": legs["pu"], "pd_g": legs["pd"], "term_ratio": ratio,
        "pulse_victim": victim["victim"], "pulse_fext": fext["fext"],
        "cal_swing": victim["swing"], "clock_phase": victim["clock_phase"],
        "aperture": instant, "aperture_ckb": apertures["aperture_ckb"][0],
        "aperture_mon": apertures["aperture_mon"][0],
        "delay": table, "ckb_skew": ckb_skew, "mon_delay": table,
        "delay_settings": CLOCK_SETTINGS, "delay_cond": conditions,
        "sampler_offset": drawn["sampler"], "cmp_hi_offset": drawn["hi"], "cmp_lo_offset": drawn["lo"],
        "xtalk_skew": crosstalk.skew, "series_ohm": series, "stop_setting": STOP_NONE,
    }
    # The walk carries the data line alone, and the delay bench finds no setting that stops
    # the clock, so the monitor's line is taken equal to the data line and no setting stops.
    notes = ["mon_delay is the data line's walk: the delay bench puts the monitor's clock"
             " within 1.5 ps of CK at equal settings without mismatch, and the monitor's own"
             " draw is not walked",
             "stop_setting %d: no setting stops the clock in the delay bench" % STOP_NONE]
    if lane_only:
        notes += ["lane fit: delay_cond holds the walk's delays at delay_settings for all four"
                 " conditions, since the lane runs at the corner alone",
                 "lane fit: the walk carries the RX die's own draw of seed %d; sampler_offset"
                 " is that die's CK sampler and rx_vref under the same draw, the comparator"
                 " offsets one draw of seed %d of the comparator deck, each repeated over the"
                 " ten entries" % (lane.MISMATCH_SEED, lane.MISMATCH_SEED)]
    path = write_parameters(folder / "lane_params.txt", values, notes)
    print_skew_table(crosstalk)

    # the model's own sweep of the same pulses, at the model's sampling phase, for comparison
    sweep = None
    if wave_tb is not None:
        sweep = modelrun.sweep_skew(wave_tb.result(), path, folder / "model" / "sweep")

    high, low, pullup_ohm, pulldown_ohm = level_equations(cor, legs, ratio, codes)
    middle = CLOCK_SETTINGS.index(64)
    steps = measure.table_figures(table)
    figures = {
        "pu_code": codes[0], "pd_code": codes[1],
        "pullup_ohm_fit": pullup_ohm, "pulldown_ohm_fit": pulldown_ohm,
        "term_ratio_pu": ratios[0], "term_ratio_pd": ratios[1], "term_ratio": ratio,
        "cal_swing_mv": victim["swing"] * 1e3, "level_swing_mv": (high - low) * 1e3,
        "series_ohm": series,
        "main_cursor": float(victim["victim"].max()),
        "fext_peak_pct": float(np.abs(fext["fext"]).max() * 100),
        "clock_phase_ps": victim["clock_phase"] * 1e12,
        "insertion_ps": table[0] * 1e12, "delay_range_ui": steps["range_ui"],
        "delay_max_step_ps": steps["max_step_ui"] * UI * 1e12,
        "temperature_drift_ps": (conditions[1, middle] - conditions[0, middle]) * 1e12,
        "supply_step_cold_ps": (conditions[2, middle] - conditions[0, middle]) * 1e12,
        "supply_step_hot_ps": (conditions[3, middle] - conditions[1, middle]) * 1e12,
        "ck_edge_ps": clock_edge * 1e12, "data_edge_ps": victim["data_edge"] * 1e12,
        "aperture_ps": instant * 1e12, "aperture_rise_ps": instants[0] * 1e12,
        "aperture_fall_ps": instants[1] * 1e12,
        "sampler_sigma_mv": measure.sample_sigma(drawn["sampler"]) * 1e3,
        "sampler_mean_mv": float(drawn["sampler"].mean()) * 1e3,
        "hi_sigma_mv": measure.sample_sigma(drawn["hi"]) * 1e3,
        "lo_sigma_mv": measure.sample_sigma(drawn["lo"]) * 1e3,
        "pd_skew_ui": crosstalk.skew / UI, "xtalk_skew_ui": values["xtalk_skew"] / UI,
        "pd_eye_worst_pct": crosstalk.worst_mv / 10, "pd_eye_quiet_pct": crosstalk.quiet_mv / 10,
    }
    if sweep is not None:
        figures["model_sweep_skew_ui"] = sweep["worst_skew_s"] / UI
        figures["model_swing_mv"] = sweep["swing_v"] * 1e3
        figures["model_eye_worst_mv"] = sweep["worst_eye_height_v"] * 1e3
        at_skew = int(np.argmin(np.abs(np.asarray(sweep["skew_s"]) - crosstalk.skew)))
        figures["model_eye_at_pd_skew_mv"] = sweep["eye_height_v"][at_skew] * 1e3
    figures["ckb_skew_table"] = ckb_skew
    figures["ckb_skew_min_ps"] = float(ckb_skew.min()) * 1e12
    figures["ckb_skew_max_ps"] = float(ckb_skew.max()) * 1e12
    figures["clock_settling"] = settling
    figures["aggressor_delay"] = fext["aggressor_delay"]
    figures["aperture"] = instant
    figures["aperture_ckb"] = apertures["aperture_ckb"][0]
    figures["aperture_mon"] = apertures["aperture_mon"][0]
    figures["aperture_ckb_ps"] = apertures["aperture_ckb"][0] * 1e12
    figures["aperture_mon_ps"] = apertures["aperture_mon"][0] * 1e12
    return path, figures


# the logic on the model

MODEL_FIGURES = ["cal_word_clocks", "drift_min_ohm", "drift_max_ohm", "drift_recovery_us",
                 "drift_errors", "drift_bits", "phase_margin_ui", "voltage_margin_mv"]
BRINGUP_WORDS = 20000       # calibration, training over every setting and the monitor's first edges


def bring_up(binary, params, folder, trained=True):
    """Calibration from reset, training and the monitor's tracking of the logic on the model.

    With TRAINED a run in which the logic did not train raises, since the lane needs its
    delay setting.
    """
    found = modelrun.run_lane(binary, params, Path(folder) / "bringup", words=BRINGUP_WORDS)
    if trained and (found["train_done"] != 1 or found["train_fail"] != 0):
        raise BenchError("the logic did not train on the model (train_done %d, train_fail %d)"
                         % (found["train_done"], found["train_fail"]))
    return found


def plot_training(found, path, title):
    """Model errors against the delay setting on the trainer's walk up, and the trained eye."""
    import matplotlib.pyplot as plt
    errors = np.asarray(found.get("train_errors", []), dtype=float)
    if errors.size == 0:
        raise BenchError("the bring-up run printed no training trace")
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=80)
    axis.bar(np.arange(errors.size), np.maximum(errors, 0.5), width=0.8, color="0.5")
    axis.set_yscale("log")
    axis.axvspan(found["eye_first"] - 0.5, found["eye_last"] + 0.5, color="tab:green", alpha=0.15,
                 label="trained eye %d to %d" % (found["eye_first"], found["eye_last"]))
    axis.axvline(found["dly_code"], color="tab:red", label="dly_code %d after training"
                 % found["dly_code"])
    axis.set_xlabel("delay setting")
    axis.set_ylabel("bit errors, 16 lanes")
    axis.set_title(title, fontsize=10)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def print_fit(params, figures):
    print("parameter file: %s" % params)
    for name, value in figures.items():
        if np.ndim(value) == 0:
            print("%s = %s" % (name, value if isinstance(value, int) else "%.4g" % value))


def fitted(cor, folder, lane_only=False):
    """Block runs and fit at the corner, with the model's testbenches built beside them.

    Returns the parameter file, the fit's figures and the built lane and wave testbenches
    (the wave testbench None unless LANE_ONLY).
    """
    pool = ThreadPoolExecutor(WORKERS)
    try:
        # The wave testbench serves short runs only, so it is built without C++ optimisation,
        # which is several times faster. The lane bench runs the logic's bring-up alone on
        # lane_tb, which costs less unoptimised than the optimised build takes; for the drift
        # run -O1 took 49 CPU s at tt against 50 at -O2, with the same figures, and its build
        # 74 s against 114.
        lane_tb = pool.submit(modelrun.build, folder / "model" / "lane_tb", "lane_tb", jobs=1,
                              optimise=0 if lane_only else 1)
        # The model bench used the wave testbench only for the model's own skew sweep, a
        # printed comparison that no row holds, so it is built for the lane alone.
        wave_tb = None
        if lane_only:
            wave_tb = pool.submit(modelrun.build, folder / "model" / "wave_tb", "wave_tb", jobs=1,
                                  optimise=False)
        params, figures = fit(cor, folder / "fit", pool, wave_tb, lane_only=lane_only)
        binary, wave = lane_tb.result(), wave_tb.result() if wave_tb else None
    finally:
        # a failed run drops the queued ones rather than waiting for them
        pool.shutdown(cancel_futures=True)
    return params, figures, binary, wave


def lane_inputs(cor, folder):
    """The lane-only fit at the corner and the logic's codes on that model.

    Returns the parameter file, the fit's figures, what the logic found (with the aggressor
    skew) and the built wave testbench, for the lane and the wire-load lane.
    """
    params, figures, binary, wave = fitted(cor, folder, lane_only=True)

    found = bring_up(binary, params, folder / "model")
    found["skew"] = figures["xtalk_skew_ui"] * UI
    print("model at this corner: fitted from the block runs under fit/; noise %.2f mV rms,"
          " jitter %.2f ps rms" % (found["noise_mv"], found["jitter_ps"]))
    print("fit: CKB after CK less 1 UI in the walk on the RX die's draw, %.2f to %.2f ps,"
          " %.2f ps at the trained setting" % (figures["ckb_skew_min_ps"], figures["ckb_skew_max_ps"],
                                               figures["ckb_skew_table"][int(found["dly_code"])] * 1e12))
    print("fit: apertures of the die's CK, CKB and monitor samplers on its own draw %.2f, %.2f"
          " and %.2f ps" % (figures["aperture_ps"], figures["aperture_ckb_ps"], figures["aperture_mon_ps"]))
    return params, figures, found, wave


def main():
    cor = spicerun.corner()
    folder = cor["dir"]
    if "--lane" in sys.argv[1:]:
        # the lane bench: the logic's codes on the model, then the transistor lane
        params, figures, found, wave = lane_inputs(cor, folder)
        lane.run(cor, folder, params, figures, found, wave)
        spicerun.print_profile(folder)
        print("cpu_s = %.0f" % lane.cpu_seconds())
        return

    params, figures, binary, _ = fitted(cor, folder)
    print_fit(params, figures)
    found = bring_up(binary, params, folder / "model", trained=False)
    plot_training(found, folder / "training.png",
                  "training on the model fitted at %s (settings with no error drawn at 0.5)"
                  % cor["name"])
    for name in ("pu_code", "pd_code", "dly_code", "mon_code", "eye_first", "eye_last",
                 "train_done", "train_fail"):
        print("bringup_%s = %d" % (name, found[name]))
    print("ckb_skew_trained_ps = %.2f" % (figures["ckb_skew_table"][int(found["dly_code"])] * 1e12))
    drift = modelrun.run_lane(binary, params, folder / "model" / "drift", drift=True,
                              trace=folder / "drift_trace.txt")
    print("drift run: estimates from the model with %.2f mV rms noise and %.2f ps rms jitter"
          % (drift["noise_mv"], drift["jitter_ps"]))
    for name in MODEL_FIGURES + ["checker_errors", "update_changes", "update_changes_outside_idle"]:
        print("%s = %.6g" % (name, drift[name]))
    print("drift_cpu_seconds = %.0f" % drift["cpu_s"])
    spicerun.print_profile(folder)
    print("cpu_s = %.0f" % lane.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        # the runs that ended before the failure, for its cost
        if spicerun.PROFILE:
            spicerun.print_profile(spicerun.corner()["dir"])
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
