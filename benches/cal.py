"""Calibration with mismatch: the RTL sequencer's search on the transistor replica, then the data
driver and RX termination at the found codes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calrtl  # noqa: E402
import calsearch  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import BenchError  # noqa: E402

SEEDS = range(1, 11)
BITS = calsearch.BITS
LEVELS = ["tx_driver.sp", "tx_cal.sp", "rx_term.sp"]
CAL_PERIOD = calsearch.CAL_PERIOD
CAL_START = calsearch.CAL_START
SAMPLE_AT = calsearch.sample_times()[-1]
STEP = calsearch.STEP

# The termination is judged over the RX swing about mid-rail, VDD/2 +- VDD/8.
TERM_SWING = 0.125

# The data driver and RX termination are placed in the measurement deck alone, because a search
# deck that carried them as well took 140 s a seed at tt, against about 35 s without them. Every
# FinFET draws its offset from the seed and its instance path, so the replica keeps the same
# offsets in each trial and in the measurement (checked on DRAWN below).
REPLICA = """
vsup vdd 0 {vdd}
vgnd vss 0 0
%(codes)s

* replica at the calibration pad, precision 50 ohm to mid-rail
vdir rep_dir 0 %(dir)s
vck ck_source 0 pulse(0 {vdd} %(start)g 30p 30p %(width)g %(period)g)
rck ck_source cal_ck 100
rcal cal_pad half 50
vhalf half 0 {vdd/2}
xpad cal_pad vss pad_esd
xcal cal_pad rep_dir cal_ck cmp_hi cmp_lo %(pins)s vdd vss tx_cal

* The comparator tails float while cal_ck is low and the output latches hold either state.
* Without a shunt and nodesets on both, the operating point failed at ss and 0 C and on one
* seed at tt and 100 C. With the break-before-make pre-driver the search's operating point
* still failed on one seed at ff and 0 C with 10 Gohm, and converges with 1 Gohm (under 0.7 nA
* a node, under 1 uV at the ladder), while the measurement deck converges only with 10 Gohm.
* With KLU the search's operating point then failed in gmin and source stepping on one seed
* at tt and 0 C; ngspice's own sparse solver, which pivots on the values, converged there
* without stepping, so the small search deck uses it and the measurement deck keeps KLU.
.option %(solver)srshunt=%(shunt)g
.nodeset v(xcal.xhi.tail)={0.75*vdd} v(xcal.xlo.tail)=0
.nodeset v(xcal.xhi.q)={vdd} v(xcal.xhi.qb)=0 v(xcal.xlo.q)={vdd} v(xcal.xlo.qb)=0
"""

LOADS = """
* data driver into 50 ohm to a load source, mid-rail for the levels
vdin din 0 {vdd}
xdrv din pad %(pins)s vdd vss tx_driver
rload pad load 50
vload load 0 {vdd/2}

* RX termination driven from a source at its pad
vten term_en 0 {vdd}
vrx rx_pad 0 {vdd/2}
xterm rx_pad term_en %(pins)s vdd vss rx_term
"""

DRAWN = ["xcal.xhi.n4", "xcal.xhi.n5", "xcal.xhi.n6", "xcal.xlo.n1", "xcal.xlo.n2", "xcal.xlo.n4",
         "xcal.xrep.x32.xpu.n1", "xcal.xrep.x32.xpd.n1", "xcal.xrep.x1.xpre.n1"]


def body(codes=(0, 0), loads=False, rep_dir=1):
    """Replica deck, with its code sources at CODES (pull-up, pull-down), and the loads if asked."""
    fill = {
        "dir": "{vdd}" if rep_dir else "0",
        "codes": "\n".join("v%s%d %s%d 0 %s" % (side, bit, side, bit, "{vdd}" if (code >> bit) & 1 else "0")
                           for side, code in zip("pn", codes) for bit in range(BITS)),
        "pins": " ".join("%s%d" % (side, bit) for side in "pn" for bit in reversed(range(BITS))),
        "start": CAL_START,
        "width": CAL_PERIOD / 2 - 30e-12,
        "period": CAL_PERIOD,
        "shunt": 1e10 if loads else 1e9,
        "solver": "klu " if loads else "",
    }
    return REPLICA % fill + (LOADS % fill if loads else "")


def draw_lines():
    lines = []
    for device in DRAWN:
        lines += ["let result = @n.%s[delvtrand]" % device, 'echo "draw %s $&result"' % device]
    return lines


def trial_control(rep_dir):
    """One comparator decision at SAMPLE_AT, from cmp_hi when the replica drives high, else cmp_lo."""
    probe = "cmp_hi" if rep_dir else "cmp_lo"
    return ["tran %g %g" % (STEP, SAMPLE_AT + 10 * STEP),
            # no default: a failed measure leaves no vector and ends the run
            "meas tran decision find v(%s) at=%g" % (probe, SAMPLE_AT),
            'echo "decision $&decision"'] + draw_lines()


def measure_lines():
    """DC runs at the found codes: driver impedance and levels, then the RX termination."""
    low = 0.5 - TERM_SWING
    high = 0.5 + TERM_SWING
    return [
        "alter vdin dc = $&vdd_value",
        "alter rload = 1e-3",
        "let force = 0.75 * vdd_value",
        "alter vload dc = $&force",
        "op",
        "let result = (v(vdd) - v(pad)) / i(vload)",
        'echo "value pullup_ohm $&result"',
        "alter vdin dc = 0",
        "let force = 0.25 * vdd_value",
        "alter vload dc = $&force",
        "op",
        "let result = -v(pad) / i(vload)",
        'echo "value pulldown_ohm $&result"',
        "alter rload = 50",
        "let force = 0.5 * vdd_value",
        "alter vload dc = $&force",
        "op",
        "let result = v(pad)",
        'echo "value level_low $&result"',
        "alter vdin dc = $&vdd_value",
        "op",
        "let result = v(pad)",
        'echo "value level_high $&result"',
        "let force = %g * vdd_value" % low,
        "alter vrx dc = $&force",
        "op",
        "let rx_low = i(vrx)",
        "let force = %g * vdd_value" % high,
        "alter vrx dc = $&force",
        "op",
        "let result = %g * vdd_value / (rx_low - i(vrx))" % (high - low),
        'echo "value termination_ohm $&result"',
    ]


def measure_control(vdd):
    lines = ["let vdd_value = %g" % vdd, "let force = 0", "let result = 0", "let rx_low = 0"]
    return lines + measure_lines() + draw_lines()


def read_draws(log):
    draws = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["draw"] and len(words) == 3:
            draws[words[1]] = float(words[2])
    if sorted(draws) != sorted(DRAWN):
        raise BenchError("threshold draws printed for %s" % ", ".join(sorted(draws)))
    return draws


def read_decision(log, vdd):
    """The comparator decision that a trial deck echoed, as 0 or 1."""
    values = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["decision"] and len(words) == 2:
            try:
                values.append(float(words[1]))
            except ValueError:
                raise BenchError("garbled decision line %r" % line)
    if len(values) != 1:
        raise BenchError("%d decision lines in a trial log" % len(values))
    return measure.logic_level(values[0], vdd)


def search(cor, seed, binary):
    """The RTL sequencer's search, each trial a transistor run of the replica with SEED's draw.

    Returns the driver codes, the sequencer's result and the draw, which every trial must share.
    """
    vdd = cor["vdd"]
    work = cor["dir"] / ("calrtl_seed%02d" % seed)
    work.mkdir(parents=True, exist_ok=True)
    drawn = {}

    def decide(rep_dir, pu, pd):
        deck = spicerun.deck(cor, "replica trial with mismatch, seed %d" % seed, body((pu, pd), rep_dir=rep_dir),
                             trial_control(rep_dir), levels=LEVELS, seed=seed)
        name = "trial_seed%02d_%s_pu%02d_pd%02d" % (seed, "hi" if rep_dir else "lo", pu, pd)
        log = spicerun.run(deck, cor["dir"], name)
        draws = read_draws(log)
        if not drawn:
            drawn.update(draws)
        moved = [device for device, value in draws.items() if value != drawn[device]]
        if moved:
            raise BenchError("seed %d: trial %s drew other offsets for %s" % (seed, name, ", ".join(moved)))
        return read_decision(log, vdd)

    result = calrtl.search(decide, binary, work)
    pu, pd = calsearch.sequencer_codes(result)
    return pu, pd, result, drawn


def read_values(log):
    values = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["value"]:
            if len(words) != 3:
                raise BenchError("garbled value line %r" % line)
            values[words[1]] = float(words[2])
    need = ["pullup_ohm", "pulldown_ohm", "level_low", "level_high", "termination_ohm"]
    missing = [name for name in need if name not in values]
    if missing:
        raise BenchError("not printed: %s" % ", ".join(missing))
    for name in ("pullup_ohm", "pulldown_ohm", "termination_ohm"):
        if not values[name] > 0:
            raise BenchError("%s = %g: a source or sign is wrong" % (name, values[name]))
    return values


def main():
    cor = spicerun.corner()
    vdd = cor["vdd"]
    binary = calrtl.build(cor["dir"] / "calrtl")
    worst = {}
    for seed in SEEDS:
        pu, pd, result, drawn = search(cor, seed, binary)

        deck = spicerun.deck(cor, "driver and termination at the found codes, seed %d" % seed,
                             body((pu, pd), loads=True), measure_control(vdd), levels=LEVELS, seed=seed)
        log = spicerun.run(deck, cor["dir"], "measure_seed%02d" % seed)
        values = read_values(log)
        moved = [name for name, value in read_draws(log).items() if value != drawn[name]]
        if moved:
            raise BenchError("seed %d: the measurement deck drew other offsets for %s" % (seed, ", ".join(moved)))
        midpoint = 1e3 * ((values["level_high"] + values["level_low"]) / 2 - vdd / 2)
        print("# seed %d: pu code %d, pd code %d, loaded at word clock %d; steps %s" % (
            seed, pu, pd, result["cal_word_clocks"],
            " ".join("%s%d:%d" % step for step in calsearch.steps_of(result["trials"]))))
        figures = [("pu_code", pu), ("pd_code", pd), ("pullup_ohm", values["pullup_ohm"]),
                   ("pulldown_ohm", values["pulldown_ohm"]), ("midpoint_offset_mv", midpoint),
                   ("termination_ohm", values["termination_ohm"])]
        for name, value in figures:
            print("%s = %s" % (name, value if isinstance(value, int) else "%.3f" % value))
            if name in ("pullup_ohm", "pulldown_ohm", "termination_ohm"):
                value = abs(value - 50)
            elif name == "midpoint_offset_mv":
                value = abs(value)
            if name not in worst or value > worst[name][0]:
                worst[name] = (value, seed)
    print("# worst seed: %s" % ", ".join("%s seed %d" % (name, seed)
                                           for name, (_, seed) in worst.items()
                                           if not name.endswith("_code")))
    print("seeds = %d" % len(SEEDS))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.BenchError) as err:
        print("cal: %s" % err, file=sys.stderr)
        sys.exit(1)
