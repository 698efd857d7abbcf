"""Delay bench: RX clock path from the pad to the sampler clock, every setting of rx_delay."""

import resource
import sys
import time as time_module
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import CLOCK_PERIOD as PERIOD, UI  # noqa: E402

LINES = 127                 # thermometer lines of rx_delay, settings 0 to LINES
STAGES = 64
EDGE = 25e-12               # forwarded clock at the pad, after the trace
CODE_EDGE = measure.EDGE
PAD_SWING = 0.25            # forwarded clock at the terminated pad, peak to peak
SOURCE_OHM = 50
TERM_OHM = 50
START = 200e-12             # clock starts from its low level here
SETTLE = 3.5e-9             # setting 0 held this long after the start
DWELL = 2 * PERIOD          # each later setting
STEPS_DOWN = 16             # settings walked back down at the end
TAIL = 1.5e-9               # longest path plus a few periods
STATIC_STOP = 4.5e-9
GUARD = 30e-12              # an edge this close to a switching unit saw part of it
MAX_STEP = 1e-12
SUPPLY_STEP = 0.95
TAPS = list(range(7, STAGES - 1, 8))

# mismatch runs: the lane's own draw first, then more draws for the CK to CKB spacing
LANE_SEED = 11
DIE_ROOTS = {"": "rx"}      # top-level names as inside sastune_rx, so each device draws as in the lane
SEEDS = [LANE_SEED, 1, 2, 3, 4]
DRAW_STEP = 2e-12           # as in the lane
STOP_HOLD = 9e-9            # a stop took nanoseconds to show at the heaviest settings
WALK_IN = 16                # settings walked one by one into the heaviest
BISECT_LOW = 64             # passes at every corner under the lane's draw
SPACING_WINDOW = 1e-9       # CK to CKB spacing read over the last part of each hold
JUDGE = 2e-9                # end of a start-up hold judged for missed edges
MONITOR_SETTINGS = [0, 64, LINES]
MONITOR_HOLDS = [1.5e-9, 2.5e-9]   # settings after the first, longer than the slowest path


def line_stage(line):
    return line % STAGES


def tap_nodes():
    """Differential nodes along the path and the stage whose output each one is."""
    nodes = [("rx_p", "rx_n", -1)]
    nodes += [("xdelay.p[%d]" % k, "xdelay.n[%d]" % k, k) for k in TAPS]
    nodes.append(("line_p", "line_n", STAGES - 1))
    return nodes


def probe(node):
    # ngspice reads brackets in v() as an index, so bus nodes are named in quotes
    return '"%s"' % node if "[" in node else "v(%s)" % node


def probes(monitor=False):
    names = [probe("pad"), probe("ck"), probe("ckb"), probe("ck_buffer"), probe("ckb_buffer")]
    if monitor:
        names.append(probe("mon_clk"))
    for plus, minus, _ in tap_nodes():
        names += [probe(plus), probe(minus)]
    return names + ["i(vline)"]


def walk_times():
    """Switch-on and switch-off time of each line for the walk up and the short walk down."""
    first = START + SETTLE
    on = first + DWELL * np.arange(LINES)
    off = np.full(LINES, np.inf)
    top = on[-1]
    for step in range(STEPS_DOWN):
        off[LINES - 1 - step] = top + DWELL * (step + 1)
    return on, off


def line_source(line, vdd, on, off):
    points = ["0 0", "%.6e 0" % (on - CODE_EDGE / 2), "%.6e %g" % (on + CODE_EDGE / 2, vdd)]
    if np.isfinite(off):
        points += ["%.6e %g" % (off - CODE_EDGE / 2, vdd), "%.6e 0" % (off + CODE_EDGE / 2)]
    return "vdly%d dly%d 0 pwl(%s)" % (line, line, " ".join(points))


def clock_source(low, high):
    """The forwarded clock from LOW, rising first at START, as a B source.

    It gives the value of pulse(LOW HIGH START EDGE EDGE PERIOD/2-EDGE PERIOD) at every
    time point, but sets no breakpoints at its corners.
    """
    if not low < high:
        raise measure.BenchError("clock levels %g and %g do not rise" % (low, high))
    since = "max(time - %g, 0)" % START
    phase = "(%s - %g*floor(%s/%g))" % (since, PERIOD, since, PERIOD)
    rise = "min(max(%s/%g, 0), 1)" % (phase, EDGE)
    fall = "min(max((%s - %g)/%g, 0), 1)" % (phase, PERIOD / 2, EDGE)
    return "bclk src 0 V = %.9g + %.9g*(%s - %s)" % (low, high - low, rise, fall)


def body(cor, vdd, lines, monitor=False):
    """Clock path of the RX die from the pad to the sampler clock pins, named as in the die.

    With MONITOR the monitor's own line, buffer and gate are added at the same setting,
    its enable held on so that every mon_ck pulse reaches the monitor's sampler.
    """
    mid = vdd / 2
    low, high = mid - PAD_SWING, mid + PAD_SWING
    dly = " ".join("dly%d" % k for k in range(LINES))
    text = """
* The default chgtol of 10 fC is far above the charge of the femtofarad nodes here, and
* runs at ff stopped on "timestep too small" at the 2 ps step. With 0.1 fC they run through.
* KLU gives the same time points as the default solver, a little faster. xmu stays at 0.49,
* with which the tables were taken.
.option xmu=0.49 chgtol=1e-16 klu

vsupply supply 0 {vdd}
vline line_supply 0 {vdd}
vmid mid 0 {mid}

* forwarded clock at the terminated pad, a B source so that its corners cut no steps
{clock}
rsrc src pad {source}
rterm pad mid {term}
xpad_clock pad 0 pad_esd

* thermometer lines
{lines}

* clock path; rx_delay takes its supply first, see the note in its schematic
xclkrx pad rx_p rx_n supply 0 rx_clkrx
xdelay line_supply 0 rx_p rx_n line_p line_n {dly} rx_delay
xclkbuf line_p line_n ck_buffer ckb_buffer supply 0 rx_clkbuf
cw1 rx_p 0 {{cwire}}
cw2 rx_n 0 {{cwire}}
cw3 line_p 0 {{cwire}}
cw4 line_n 0 {{cwire}}
cw5 ck_buffer 0 {{cwire}}
cw6 ckb_buffer 0 {{cwire}}

* sampler clock gates with their enable tied high
xgate_ck ck_buffer supply ck supply 0 rx_clkgate
xgate_dummy ck_buffer supply ck_dummy supply 0 rx_clkgate
xgate_ckb ckb_buffer supply ckb supply 0 rx_clkgate
xgate_retime ckb_buffer supply ckb_retime supply 0 rx_clkgate
cw7 ck 0 {{cwire}}
cw8 ckb 0 {{cwire}}
cw9 ck_dummy 0 {{cwire}}
cw10 ckb_retime 0 {{cwire}}

* loads as in the RX die: data, dummy and retiming samplers and the first divider
vdin din 0 {din}
xsample_ck din mid ck q1 qb1 supply 0 rx_sampler
xdummy supply 0 ck_dummy q2 qb2 supply 0 rx_sampler
xsample_ckb din mid ckb q3 qb3 supply 0 rx_sampler
xretime q3 qb3 ckb_retime q4 qb4 supply 0 rx_sampler
xdiv4 ck_buffer ckb_buffer 0 q qb supply 0 div2
""".format(vdd=vdd, mid=mid, clock=clock_source(low, high), source=SOURCE_OHM, term=TERM_OHM,
           lines=lines, dly=dly, din=mid + 0.02)
    if monitor:
        text += MONITOR.format(dly=dly)
    return text


# The monitor as in the die, on the same thermometer lines. Its enable (mon_enb) is held
# low, so the latch stays open and every pulse passes.
MONITOR = """
vmon_enb mon_enb 0 0
xmon_delay line_supply 0 rx_p rx_n mon_delayed mon_delayedb {dly} rx_delay
xmon_clkbuf mon_delayed mon_delayedb mon_ck mon_ckb supply 0 rx_clkbuf
nmon_pass_n mon_enb mon_ckb mon_latchb 0 nmos_lvt l=20n nfin=1 delvtrand={{mismatch_vt(1)}}
nmon_pass_p mon_enb mon_ck mon_latchb supply pmos_lvt l=20n nfin=1 delvtrand={{mismatch_vt(1)}}
nmon_latch_p mon_latch mon_latchb supply supply pmos_lvt l=20n nfin=2 delvtrand={{mismatch_vt(2)}}
nmon_latch_n mon_latch mon_latchb 0 0 nmos_lvt l=20n nfin=2 delvtrand={{mismatch_vt(2)}}
nmon_keep_p mon_keep mon_latch supply supply pmos_rvt l=20n nfin=1 delvtrand={{mismatch_vt(1)}}
nmon_keep_n mon_keep mon_latch 0 0 nmos_rvt l=20n nfin=1 delvtrand={{mismatch_vt(1)}}
nmon_hold_n mon_keep mon_ck mon_latchb 0 nmos_rvt l=20n nfin=1 delvtrand={{mismatch_vt(1)}}
nmon_hold_p mon_keep mon_ckb mon_latchb supply pmos_rvt l=20n nfin=1 delvtrand={{mismatch_vt(1)}}
xmon_gate mon_ck mon_latch mon_clk supply 0 rx_clkgate
xmon_load_ck mon_ck supply mon_load_ck supply 0 rx_clkgate
xmon_load_ckb1 mon_ckb supply mon_load_ckb1 supply 0 rx_clkgate
xmon_load_ckb2 mon_ckb supply mon_load_ckb2 supply 0 rx_clkgate
nmon_load_ck_p supply mon_ck supply supply pmos_lvt l=20n nfin=2 delvtrand={{mismatch_vt(2)}}
nmon_load_ck_n 0 mon_ck 0 0 nmos_lvt l=20n nfin=2 delvtrand={{mismatch_vt(2)}}
nmon_load_ckb_p supply mon_ckb supply supply pmos_lvt l=20n nfin=2 delvtrand={{mismatch_vt(2)}}
nmon_load_ckb_n 0 mon_ckb 0 0 nmos_lvt l=20n nfin=2 delvtrand={{mismatch_vt(2)}}
xmon_sample din mid mon_clk mon_q mon_qb supply 0 rx_sampler
cw11 mon_delayed 0 {{cwire}}
cw12 mon_delayedb 0 {{cwire}}
cw13 mon_ck 0 {{cwire}}
cw14 mon_ckb 0 {{cwire}}
cw15 mon_latchb 0 {{cwire}}
cw16 mon_latch 0 {{cwire}}
cw17 mon_keep 0 {{cwire}}
cw18 mon_clk 0 {{cwire}}
cw19 mon_load_ck 0 {{cwire}}
cw20 mon_load_ckb1 0 {{cwire}}
cw21 mon_load_ckb2 0 {{cwire}}
"""


def simulate(cor, folder, name, vdd, lines, stop, temp=None, step=MAX_STEP, seed=None, monitor=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    control = ["option temp=%g" % temp] if temp is not None else []
    # The operating point does not converge with the receivers at their trip
    # points, so every run starts from zero with uic, which also covers start-up.
    names = probes(monitor)
    control += spicerun.transient(step, stop, names, "%s.txt" % name)
    text = spicerun.deck(cor, "rx clock path, " + name, body(cor, vdd, lines, monitor), control,
                         levels=[], seed=seed, roots=DIE_ROOTS if seed is not None else None)
    try:
        spicerun.run(text, folder, name, timeout_min=90)
    except measure.BenchError as error:
        # A 2 ps run that still stops on "timestep too small" is made again at 1 ps, and
        # a second abort stops the bench.
        log = folder / ("%s.log" % name)
        aborted = log.exists() and "timestep too small" in log.read_text().lower()
        if step <= MAX_STEP or not aborted:
            raise
        # the rerun writes the same log, so the stopped run's log is kept beside it
        log.replace(folder / ("%s_aborted.log" % name))
        print("%s aborted at a %g s step, run again at %g s" % (name, step, MAX_STEP))
        return simulate(cor, folder, name, vdd, lines, stop, temp, MAX_STEP, seed, monitor)
    data = spicerun.read_wrdata(folder / ("%s.txt" % name), names, stop=stop)
    return data["scale"], data


def path_times(time, data, vdd, after=0.0):
    """Launch, node crossings and CK arrival of every rising pad edge after AFTER."""
    launch = measure.crossings(time, data[probe("pad")], vdd / 2, "rise")
    launch = launch[launch >= after]
    chain = [measure.crossings(time, data[probe(plus)] - data[probe(minus)], 0.0, "rise")
             for plus, minus, _ in tap_nodes()]
    chain.append(measure.crossings(time, data[probe("ck")], vdd / 2, "rise"))
    table = measure.follow_edges(launch, chain)
    if not len(table):
        raise measure.BenchError("no pad edge reaches CK")
    starts = np.array([launch[np.searchsorted(launch, row[0]) - 1] for row in table])
    return starts, table


def passage_at_lines(table):
    """Time each edge passed the output node of each line's stage, from the taps."""
    stages = np.array([stage for _, _, stage in tap_nodes()], dtype=float)
    lines = np.array([line_stage(k) for k in range(LINES)], dtype=float)
    return np.array([np.interp(lines, stages, row[:len(stages)]) for row in table])


def walk(cor, folder):
    vdd = cor["vdd"]
    on, off = walk_times()
    lines = "\n".join(line_source(k, vdd, on[k], off[k]) for k in range(LINES))
    stop = max(on[-1], off[np.isfinite(off)].max()) + TAIL
    time, data = simulate(cor, folder, "walk", vdd, lines, stop)

    launch, table = path_times(time, data, vdd, after=START + SETTLE - 6 * PERIOD)
    delays = table[:, -1] - launch
    settings, clean = measure.settings_seen(passage_at_lines(table), on, off, GUARD)
    up = launch < on[-1] + PERIOD
    delay_table = measure.setting_table(delays[up], settings[up], clean[up], LINES)

    ck = measure.crossings(time, data[probe("ck")], vdd / 2, "rise")
    stepping = ck[(ck > on[0]) & (ck < stop - PERIOD)]
    code_step_error = measure.period_error(stepping, PERIOD)

    early = (time > START + 2.5e-9) & (time <= START + 3e-9)
    settled = (time > START + 3e-9) & (time <= START + SETTLE)
    clock = {
        "duty_early": measure.duty(time[early], data[probe("ck")][early], vdd / 2),
        "duty": measure.duty(time[settled], data[probe("ck")][settled], vdd / 2),
        "skew": measure.skew(time[settled], data[probe("ck")][settled], data[probe("ckb")][settled], vdd / 2),
        "code_step_error": code_step_error,
    }
    return delay_table, clock


def static_point(cor, folder, name, setting, vdd, temp=None):
    """Pad to CK delay, its CMOS part and the line current at one setting held still."""
    lines = "\n".join("vdly%d dly%d 0 %g" % (k, k, vdd if k < setting else 0) for k in range(LINES))
    time, data = simulate(cor, folder, name, vdd, lines, STATIC_STOP, temp, step=DRAW_STEP)
    launch, table = path_times(time, data, vdd, after=STATIC_STOP - 1.2e-9)
    receiver = table[:, 0] - launch
    buffer = table[:, -1] - table[:, -2]
    window = time > STATIC_STOP - 1.2e-9
    return {
        "delay": float(np.mean(table[:, -1] - launch)),
        "cmos": float(np.mean(receiver + buffer)),
        "current": float(-np.mean(data["i(vline)"][window])),
    }


def delay_table(cor, folder):
    """Pad to CK delay in seconds at every setting 0 to LINES, walked with the clock running."""
    return walk(cor, folder)[0]


def held_lines(vdd, changes):
    """Thermometer sources for settings held in turn; CHANGES lists (time, setting), the first at 0."""
    sources = []
    for line in range(LINES):
        level = [vdd if line < setting else 0.0 for _, setting in changes]
        points = ["0 %g" % level[0]]
        for (at, _), before, after in zip(changes[1:], level[:-1], level[1:]):
            if before != after:
                points += ["%.6e %g" % (at - CODE_EDGE / 2, before), "%.6e %g" % (at + CODE_EDGE / 2, after)]
        sources.append("vdly%d dly%d 0 pwl(%s)" % (line, line, " ".join(points)))
    return "\n".join(sources)


def sampler_edges(time, data, vdd):
    return (measure.crossings(time, data[probe("ck")], vdd / 2, "rise"),
            measure.crossings(time, data[probe("ckb")], vdd / 2, "rise"))


def start_up_stops(cor, folder, setting, seed):
    """Missed CK edges over the last JUDGE of SETTING held from start-up for STOP_HOLD, and
    the spacing error over its last SPACING_WINDOW (None where CK misses edges).

    At ss the heaviest settings take several nanoseconds after power-up to bring the clock
    through the line, so only the end of the hold is judged.
    """
    vdd = cor["vdd"]
    stop = START + STOP_HOLD
    time, data = simulate(cor, folder, "hold%03d_seed%02d" % (setting, seed), vdd,
                          held_lines(vdd, [(0.0, setting)]), stop, step=DRAW_STEP, seed=seed)
    ck, ckb = sampler_edges(time, data, vdd)
    missed = measure.missed_edges(ck, stop - JUDGE, stop, PERIOD)
    return missed, None if missed else measure.spacing_error(ck, ckb, stop - SPACING_WINDOW, stop)


def jump_in(cor, folder, seed, walked, hold):
    """Setting 0 from start-up, then a jump to WALKED settings below the top, walked up one
    by one into the top and held HOLD. Returns the CK edges missed after the top was
    reached and the spacing error at 0 and at the top (None where CK misses edges)."""
    vdd = cor["vdd"]
    first = START + SETTLE
    changes = [(0.0, 0)] + [(first + DWELL * k, LINES - walked + k) for k in range(walked + 1)]
    top = changes[-1][0]
    stop = top + hold
    time, data = simulate(cor, folder, "jump_in_seed%02d" % seed, vdd, held_lines(vdd, changes),
                          stop, step=DRAW_STEP, seed=seed)
    ck, ckb = sampler_edges(time, data, vdd)
    spacing = {0: measure.spacing_error(ck, ckb, first - SPACING_WINDOW, first)}
    missed = measure.missed_edges(ck, top + TAIL, stop, PERIOD)
    spacing[LINES] = None if missed else measure.spacing_error(ck, ckb, stop - SPACING_WINDOW, stop)
    return missed, spacing


def stopped_settings(cor, folder):
    """Count of settings at which CK misses an edge under the lane's draw, and the spacing
    error seen at 0 and at the top."""
    missed_start, spacing_start = start_up_stops(cor, folder, LINES, LANE_SEED)
    missed_walk, spacing = jump_in(cor, folder, LANE_SEED, WALK_IN, STOP_HOLD)
    spacing["%d from start-up" % LINES] = spacing_start
    print("missed_edges_start_up = %d" % missed_start)
    print("missed_edges_walked_in = %d" % missed_walk)
    if not missed_start and not missed_walk:
        return 0, spacing
    if not missed_start:
        # only the walk stopped it: the top at least, with no start-up run to bisect on
        return 1, spacing
    first = measure.first_stopping(lambda setting: start_up_stops(cor, folder, setting, LANE_SEED)[0] > 0,
                                   BISECT_LOW, LINES)
    return LINES + 1 - first, spacing


def spacing_draws(cor, folder, lane_spacing):
    """CK to CKB spacing error at the sampler pins, by draw and setting; the other draws
    hold the top setting from start-up."""
    found = {(LANE_SEED, setting): value for setting, value in lane_spacing.items()}
    for seed in SEEDS[1:]:
        found[(seed, LINES)] = start_up_stops(cor, folder, LINES, seed)[1]
    stopped = [key for key, value in found.items() if value is None]
    if stopped:
        raise measure.BenchError("CK misses edges with seed %d at setting %s, so no spacing" % stopped[0])
    return found


def monitor_offsets(cor, folder):
    """Monitor's sampler clock minus CK at equal settings without mismatch, by setting.

    Each later setting is reached by a jump, after which both lines can drop edges for a
    while at ss, so every edge pair from the path delay to the end of the hold counts.
    """
    vdd = cor["vdd"]
    first = START + SETTLE
    changes = [(0.0, MONITOR_SETTINGS[0])]
    at = first
    for setting, hold in zip(MONITOR_SETTINGS[1:], MONITOR_HOLDS):
        changes.append((at, setting))
        at += hold
    windows = [(first - SPACING_WINDOW / 2, first)]
    windows += [(start + TAIL / 2, stop) for (start, _), stop in zip(changes[1:], [c[0] for c in changes[2:]] + [at])]
    time, data = simulate(cor, folder, "monitor", vdd, held_lines(vdd, changes), at, step=DRAW_STEP,
                          monitor=True)
    ck = measure.crossings(time, data[probe("ck")], vdd / 2, "rise")
    monitor = measure.crossings(time, data[probe("mon_clk")], vdd / 2, "rise")
    return {setting: measure.edge_offset(ck, monitor, start, stop, PERIOD)
            for (_, setting), (start, stop) in zip(changes, windows)}


def main():
    cor = spicerun.corner()
    folder = cor["dir"]
    vdd, temp = cor["vdd"], cor["temp"]
    started = time_module.process_time()

    # the monitor's run first, as the shortest run that has both lines in it
    monitor = monitor_offsets(cor, folder)

    table, clock = walk(cor, folder)
    figures = measure.table_figures(table)
    middle = measure.nearest_middle(table)

    nominal = static_point(cor, folder, "nominal", middle, vdd)
    low = static_point(cor, folder, "supply_low", middle, SUPPLY_STEP * vdd)
    ends = {}
    for end in (0.0, 100.0):
        ends[end] = nominal if end == temp else static_point(cor, folder, "temp_%d" % end, middle, vdd, end)

    stopped, lane_spacing = stopped_settings(cor, folder)

    for name in ("range_ui", "max_step_ui", "min_step_ui"):
        print("%s = %.4f" % (name, figures[name]))
    print("insertion_ps = %.2f" % (table[0] * 1e12))
    print("middle_setting = %d" % middle)
    print("middle_delay_ps = %.2f" % (nominal["delay"] * 1e12))
    print("cmos_ps = %.2f" % (nominal["cmos"] * 1e12))
    print("line_current_ma = %.3f" % (nominal["current"] * 1e3))
    print("supply_step_ui = %.4f" % (abs(low["delay"] - nominal["delay"]) / UI))
    print("supply_step_cmos_ps = %.2f" % ((low["cmos"] - nominal["cmos"]) * 1e12))
    print("temperature_drift_ui = %.4f" % ((ends[100.0]["delay"] - ends[0.0]["delay"]) / UI))
    print("code_step_error_ui = %.4f" % (abs(clock["code_step_error"]) / UI))
    print("duty_pct = %.2f" % (100 * clock["duty"]))
    print("duty_shift_after_3ns_pct = %.2f" % (100 * (clock["duty_early"] - clock["duty"])))
    print("skew_ps = %.2f" % (clock["skew"] * 1e12))
    for setting, value in monitor.items():
        print("monitor_offset_%d_ps = %.2f" % (setting, value * 1e12))
    print("monitor_offset_ps = %.2f" % (measure.worst_magnitude(monitor)[1] * 1e12))
    print("stopped_settings = %d" % stopped)
    sys.stdout.flush()

    spacing = spacing_draws(cor, folder, lane_spacing)
    for (seed, setting), value in spacing.items():
        print("ckb_spacing_seed%02d_%s_ps = %.2f" % (seed, str(setting).replace(" ", "_"), value * 1e12))
    print("ckb_spacing_error_ps = %.2f" % (measure.worst_magnitude(spacing)[1] * 1e12))
    spicerun.print_profile(folder)
    print("cpu_s = %.0f" % (time_module.process_time() - started + children_cpu()))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main()
    except measure.BenchError as error:
        # the runs that ended before the failure, for their cost
        if spicerun.PROFILE:
            spicerun.print_profile(spicerun.corner()["dir"])
        print("delay bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
