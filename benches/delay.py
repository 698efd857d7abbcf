"""Delay bench: RX clock path from the pad to the sampler clock, every setting of rx_delay."""

import sys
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


def probes():
    names = [probe("pad"), probe("ck"), probe("ckb")]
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


def body(cor, vdd, lines):
    mid = vdd / 2
    low, high = mid - PAD_SWING, mid + PAD_SWING
    dly = " ".join("dly%d" % k for k in range(LINES))
    return """
vsupply supply 0 {vdd}
vline line_supply 0 {vdd}
vmid mid 0 {mid}

* forwarded clock at the terminated pad
vclk src 0 pulse({low} {high} {start} {edge} {edge} {width} {period})
rsrc src pad {source}
rterm pad mid {term}
xpad pad 0 pad_esd

* thermometer lines
{lines}

* clock path; rx_delay takes its supply first, see the note in its schematic
xclkrx pad rx_p rx_n supply 0 rx_clkrx
xdelay line_supply 0 rx_p rx_n line_p line_n {dly} rx_delay
xclkbuf line_p line_n ck ckb supply 0 rx_clkbuf
cw1 rx_p 0 {{cwire}}
cw2 rx_n 0 {{cwire}}
cw3 line_p 0 {{cwire}}
cw4 line_n 0 {{cwire}}
cw5 ck 0 {{cwire}}
cw6 ckb 0 {{cwire}}

* loads as in the RX die: data, dummy and retiming samplers and the first divider
vdin din 0 {din}
xsample_ck din mid ck q1 qb1 supply 0 rx_sampler
xdummy supply 0 ck q2 qb2 supply 0 rx_sampler
xsample_ckb din mid ckb q3 qb3 supply 0 rx_sampler
xretime q3 qb3 ckb q4 qb4 supply 0 rx_sampler
xdiv ck ckb 0 q qb supply 0 div2
""".format(vdd=vdd, mid=mid, low=low, high=high, start=START, edge=EDGE,
           width=PERIOD / 2 - EDGE, period=PERIOD, source=SOURCE_OHM, term=TERM_OHM,
           lines=lines, dly=dly, din=mid + 0.02)


def simulate(cor, folder, name, vdd, lines, stop, temp=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    control = ["option temp=%g" % temp] if temp is not None else []
    # The operating point does not converge with the receivers at their trip
    # points, so every run starts from zero with uic, which also covers start-up.
    control += spicerun.transient(MAX_STEP, stop, probes(), "%s.txt" % name)
    text = spicerun.deck(cor, "rx clock path, " + name, body(cor, vdd, lines), control, levels=[])
    spicerun.run(text, folder, name, timeout_min=90)
    data = spicerun.read_wrdata(folder / ("%s.txt" % name), probes())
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
    time, data = simulate(cor, folder, name, vdd, lines, STATIC_STOP, temp)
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


def main():
    cor = spicerun.corner()
    folder = cor["dir"]
    vdd, temp = cor["vdd"], cor["temp"]

    table, clock = walk(cor, folder)
    figures = measure.table_figures(table)
    middle = measure.nearest_middle(table)

    nominal = static_point(cor, folder, "nominal", middle, vdd)
    low = static_point(cor, folder, "supply_low", middle, SUPPLY_STEP * vdd)
    ends = {}
    for end in (0.0, 100.0):
        ends[end] = nominal if end == temp else static_point(cor, folder, "temp_%d" % end, middle, vdd, end)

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


if __name__ == "__main__":
    try:
        main()
    except (measure.BenchError, measure.BenchError, measure.BenchError) as error:
        print("delay bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
