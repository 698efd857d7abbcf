"""Calibration with mismatch: the RTL sequencer's search on the transistor replica, then the data
driver and RX termination at the found codes."""

import re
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
CAL_PERIOD = calsearch.CAL_PERIOD
CAL_START = calsearch.CAL_START
SAMPLE_AT = calsearch.sample_times()[-1]
STEP = calsearch.STEP
# Largest step of a search trial. The comparator inputs at the deciding edge agree with a 2 ps
# step within 0.4 uV (all 120 trials at tt and 0 C), and only a tie far inside the comparator's
# noise decided the other way; 4 ps stopped on one trial with "timestep too small", and 5 ps and
# more on the first edge or before it.
TRIAL_MAX_STEP = 3e-12
TX_CAL = spicerun.ROOT / "spice" / "tx_cal.sp"
MEASURE_LEVELS = ["tx_driver.sp", "rx_term.sp"]

# The termination is judged over the RX swing about mid-rail, VDD/2 +- VDD/8.
TERM_SWING = 0.125

# Test current of the replica's DC sweep, about 0.5 mV at the pad, the size of the comparators'
# kickback there
TEST_CURRENT = 20e-6

# Each search trial is two decks. The replica legs hold still while the comparators decide, so a
# DC sweep of tx_cal's replica alone gives the pad's Thevenin voltage and resistance, and the
# transient holds the rest of tx_cal with the pad behind that source, at about a quarter of the
# cost of a transient of the whole tx_cal. The comparator inputs at the deciding edge agree with
# the whole tx_cal within 0.3 uV (seeds 1 and 7 at tt and 0 C). Both decks keep tx_cal's instance
# names under xcal, so every device draws the same offset in each trial.
SUPPLIES = """
vsup vdd 0 {vdd}
vgnd vss 0 0
%(codes)s
"""

REPLICA = """
%(subckt)s

* replica legs at the calibration pad, precision 50 ohm to mid-rail, and a test current
vdir rep_dir 0 %(dir)s
rcal cal_pad half 50
vhalf half 0 {vdd/2}
itest 0 cal_pad 0
xcal %(nodes)s cal_replica
.option klu rshunt=1e10%(stepping)s
"""

# The first Newton solve of the replica from zero does not converge. Dynamic gmin stepping then
# took about 500 iterations a trial; source stepping alone takes about 175 and moved the pad by
# 0.3 uV in the trial compared (seed 1 at tt and 0 C, code 32). It failed on two trials of 720
# (seed 8 at tt and 0 C), and a trial where it fails reruns with gmin stepping first.
SOURCE_STEPPING = " gminsteps=0"


SENSE = """
%(subckt)s

* the replica legs and the precision 50 ohm as their Thevenin source at the calibration pad
vdir rep_dir 0 %(dir)s
vck ck_source 0 pulse(0 {vdd} %(start)g 30p 30p %(width)g %(period)g)
rck ck_source cal_ck 100
vthevenin thevenin 0 %(open).10g
rthevenin thevenin cal_pad %(ohm).10g
xpad cal_pad vss pad_esd
xcal cal_pad rep_dir cal_ck cmp_hi cmp_lo %(pins)s vdd vss tx_cal_sense

* The comparator tails float while cal_ck is low and the output latches hold either state.
* Without a shunt and nodesets on both, the operating point failed at ss and 0 C and on one
* seed at tt and 100 C. On the whole tx_cal with the break-before-make pre-driver it still
* failed on one seed at ff and 0 C with a 10 Gohm shunt, and converged with 1 Gohm (under
* 0.7 nA a node, under 1 uV at the ladder). With KLU it then failed in gmin and source stepping
* on one seed at tt and 0 C, where ngspice's own sparse solver, which pivots on the values,
* converged without stepping, so this deck keeps that solver.
.option rshunt=1e9
.nodeset v(xcal.xhi.tail)={0.75*vdd} v(xcal.xlo.tail)=0
.nodeset v(xcal.xhi.q)={vdd} v(xcal.xhi.qb)=0 v(xcal.xlo.q)={vdd} v(xcal.xlo.qb)=0
"""

# The driver and termination are measured without the replica, which their figures do not need.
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

* With the floors on the small pre-drivers KLU's operating point failed in gmin and source
* stepping on seeds 3 and 6 at ss and 0 C, on seed 6 with a 1 Gohm shunt too, while
* ngspice's own sparse solver converged on both, so this deck keeps that solver. Each of its six
* operating points took about 760 iterations of dynamic gmin stepping; source stepping alone takes
* about 150, and over 60 seeds at six points it moved the driver's impedances by at most 1 mOhm
* and the termination by at most 18 mOhm.
.option rshunt=1e10 gminsteps=0
"""

REPLICA_DRAWN = ["xcal.xrep.x32.xpu.n1", "xcal.xrep.x32.xpd.n1", "xcal.xrep.x1.xpre.n1"]
SENSE_DRAWN = ["xcal.xhi.n4", "xcal.xhi.n5", "xcal.xhi.n6", "xcal.xlo.n1", "xcal.xlo.n2", "xcal.xlo.n4"]
DRAWN = SENSE_DRAWN + REPLICA_DRAWN
MEASURED_DRAWN = ["xdrv.x32.xpu.n1", "xdrv.x32.xpd.n1", "xdrv.x1.xpre.n1", "xterm.xu5.n1", "xterm.xd5.n1",
                  "xterm.xgu5.np1"]


def split_tx_cal(text):
    """tx_cal cut in two under its own instance names: cal_replica holds the replica instance
    alone and tx_cal_sense the rest. Returns the replica's nets and both subcircuits."""
    match = re.search(r"^\.subckt\s+tx_cal\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("no tx_cal subcircuit in the text")
    ports = match.group(1).split()
    lines = match.group(2).strip("\n").splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith("xrep ")]
    if len(found) != 1:
        raise BenchError("tx_cal holds %d replica instances, expected one" % len(found))
    if any(line.startswith("+") for line in lines):
        raise BenchError("tx_cal has continued lines, which the cut does not follow")
    words = lines[found[0]].split()
    nets = words[1:-1]
    if words[-1].lower() != "tx_driver" or "cal_pad" not in nets:
        raise BenchError("the replica instance %r is not a tx_driver at cal_pad" % lines[found[0]])
    inside = [net for net in nets if net not in ports]
    if inside:
        raise BenchError("the replica reaches tx_cal's inner nets %s" % ", ".join(inside))
    rest = lines[:found[0]] + lines[found[0] + 1:]
    replica = "\n".join([".subckt cal_replica %s" % " ".join(nets), lines[found[0]], ".ends"])
    sense = "\n".join([".subckt tx_cal_sense %s" % " ".join(ports)] + rest + [".ends"])
    return nets, replica, sense


def top_net(port):
    """The deck's net on a tx_cal port: the code bits rp5 and rn0 sit on p5 and n0."""
    return re.sub(r"^r([pn]\d)$", r"\1", port)


def fill(codes, rep_dir):
    return {
        "dir": "{vdd}" if rep_dir else "0",
        "codes": "\n".join("v%s%d %s%d 0 %s" % (side, bit, side, bit, "{vdd}" if (code >> bit) & 1 else "0")
                           for side, code in zip("pn", codes) for bit in range(BITS)),
        "pins": " ".join("%s%d" % (side, bit) for side in "pn" for bit in reversed(range(BITS))),
    }


def replica_body(parts, codes, rep_dir, gmin_stepping=False):
    """DC deck of the replica legs at CODES (pull-up, pull-down) into the precision 50 ohm, its
    operating point from source stepping alone unless GMIN_STEPPING."""
    nets, replica, _ = parts
    values = dict(fill(codes, rep_dir), subckt=replica, nodes=" ".join(top_net(net) for net in nets),
                  stepping="" if gmin_stepping else SOURCE_STEPPING)
    return SUPPLIES % values + REPLICA % values


def sense_body(parts, codes, rep_dir, thevenin):
    """Transient deck of the comparators with the pad held by THEVENIN, (volts, ohms)."""
    values = dict(fill(codes, rep_dir), subckt=parts[2], open=thevenin[0], ohm=thevenin[1], start=CAL_START,
                  width=CAL_PERIOD / 2 - 30e-12, period=CAL_PERIOD)
    return SUPPLIES % values + SENSE % values


def measure_body(codes):
    """Data driver and RX termination at CODES."""
    values = fill(codes, 1)
    return SUPPLIES % values + LOADS % values


def draw_lines(devices):
    lines = []
    for device in devices:
        lines += ["let result = @n.%s[delvtrand]" % device, 'echo "draw %s $&result"' % device]
    return lines


def replica_control():
    """DC sweep of the test current, three points about zero: the pad voltage and its slope."""
    return ["set numdgt=10",
            "dc itest %g %g %g" % (-TEST_CURRENT, TEST_CURRENT, TEST_CURRENT),
            "let sweep_points = length(v(cal_pad))",
            "let pad_low = v(cal_pad)[0]",
            "let pad_open = v(cal_pad)[1]",
            "let pad_high = v(cal_pad)[2]",
            "print sweep_points pad_low pad_open pad_high"] + draw_lines(REPLICA_DRAWN)


def read_thevenin(log, vdd):
    """(volts, ohms) of the pad from the replica's DC sweep; a cut, garbled or reversed sweep raises."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("sweep_points", "pad_low", "pad_open", "pad_high"):
            if words[0] in found:
                raise BenchError("%s printed twice" % words[0])
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise BenchError("garbled sweep line %r" % line)
    missing = [name for name in ("sweep_points", "pad_low", "pad_open", "pad_high") if name not in found]
    if missing:
        raise BenchError("replica sweep printed no %s" % ", ".join(missing))
    if found["sweep_points"] != 3:
        raise BenchError("replica sweep has %g points, expected 3" % found["sweep_points"])
    if not 0 < found["pad_open"] < vdd:
        raise BenchError("pad at %g V, outside the supply" % found["pad_open"])
    ohm = (found["pad_high"] - found["pad_low"]) / (2 * TEST_CURRENT)
    if not 1 < ohm < 1e3:
        raise BenchError("pad resistance %g ohm: the sweep is cut or its sign is wrong" % ohm)
    return found["pad_open"], ohm


def trial_control(rep_dir):
    """One comparator decision at SAMPLE_AT, from cmp_hi when the replica drives high, else cmp_lo."""
    probe = "cmp_hi" if rep_dir else "cmp_lo"
    return ["tran %g %g 0 %g" % (STEP, SAMPLE_AT + 10 * STEP, TRIAL_MAX_STEP),
            # no default: a failed measure leaves no vector and ends the run
            "meas tran decision find v(%s) at=%g" % (probe, SAMPLE_AT),
            'echo "decision $&decision"'] + draw_lines(SENSE_DRAWN)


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
    return lines + measure_lines() + draw_lines(MEASURED_DRAWN)


def read_draws(log, devices=DRAWN):
    """Threshold offset of each of DEVICES as a deck echoed it; any other set raises."""
    draws = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["draw"] and len(words) == 3:
            try:
                draws[words[1]] = float(words[2])
            except ValueError:
                raise BenchError("garbled draw line %r" % line)
    if sorted(draws) != sorted(devices):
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


def search(cor, seed, binary, parts, rerun=None):
    """The RTL sequencer's search, each trial decided by SEED's draw of the transistor replica and
    comparators. PARTS is tx_cal as split_tx_cal cuts it. The name of each trial whose replica
    sweep was rerun with gmin stepping is added to the list RERUN.

    Returns the driver codes, the sequencer's result and the draw, which every trial must share.
    """
    vdd = cor["vdd"]
    work = cor["dir"] / ("calrtl_seed%02d" % seed)
    work.mkdir(parents=True, exist_ok=True)
    drawn = {}

    def sweep(name, pu, pd, rep_dir, gmin_stepping):
        deck = spicerun.deck(cor, "replica legs at the pad, seed %d" % seed,
                             replica_body(parts, (pu, pd), rep_dir, gmin_stepping), replica_control(),
                             levels=["tx_driver.sp"], seed=seed)
        return spicerun.run(deck, cor["dir"], name + ("_legs_gmin" if gmin_stepping else "_legs"))

    def decide(rep_dir, pu, pd):
        name = "trial_seed%02d_%s_pu%02d_pd%02d" % (seed, "hi" if rep_dir else "lo", pu, pd)
        try:
            log = sweep(name, pu, pd, rep_dir, False)
        except BenchError:
            # Only a sweep whose operating point stopped on "timestep too small" reruns, with gmin
            # stepping first; any other failure, or a failed rerun, ends the bench.
            failed = cor["dir"] / (name + "_legs.log")
            if not (failed.exists() and "timestep too small" in failed.read_text().lower()):
                raise
            log = sweep(name, pu, pd, rep_dir, True)
            if rerun is not None:
                rerun.append(name)
        thevenin = read_thevenin(log, vdd)
        draws = read_draws(log, REPLICA_DRAWN)

        deck = spicerun.deck(cor, "comparator trial with mismatch, seed %d" % seed,
                             sense_body(parts, (pu, pd), rep_dir, thevenin), trial_control(rep_dir), levels=[],
                             seed=seed)
        log = spicerun.run(deck, cor["dir"], name)
        draws.update(read_draws(log, SENSE_DRAWN))
        if not drawn:
            drawn.update(draws)
        moved = [device for device, value in draws.items() if value != drawn[device]]
        if moved:
            raise BenchError("seed %d: trial %s drew other offsets for %s" % (seed, name, ", ".join(moved)))
        return read_decision(log, vdd)

    result = calrtl.search(decide, binary, work)
    pu, pd = calsearch.sequencer_codes(result)
    return pu, pd, result, drawn


def read_measured_draws(log):
    """Draws of the driver and termination devices, each of which must carry an offset."""
    draws = read_draws(log, MEASURED_DRAWN)
    bare = [device for device, value in draws.items() if value == 0]
    if bare:
        raise BenchError("no threshold offset on %s" % ", ".join(bare))
    return draws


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


RUN_KINDS = [(re.compile(r"^trial_.*_legs(_gmin)?(_devices)?$"), "search replica DC"),
             (re.compile(r"^trial_"), "search transient"), (re.compile(r"^measure_"), "measurement")]


def cpu_profile(ledger):
    """Run count and CPU seconds of each kind of ngspice run, the mismatch listings apart."""
    kinds = {}
    for name, seconds in ledger:
        found = [kind for pattern, kind in RUN_KINDS if pattern.match(name)]
        if not found:
            raise BenchError("ngspice run %s is of no known kind" % name)
        kind = found[0] + (" listing" if name.endswith("_devices") else "")
        count, total = kinds.get(kind, (0, 0.0))
        kinds[kind] = (count + 1, total + seconds)
    return kinds


def main():
    cor = spicerun.corner()
    vdd = cor["vdd"]
    binary = calrtl.build(cor["dir"] / "calrtl")
    if not TX_CAL.exists():
        raise BenchError("missing SPICE level %s" % TX_CAL)
    parts = split_tx_cal(TX_CAL.read_text())
    worst = {}
    rerun = []
    for seed in SEEDS:
        pu, pd, result, drawn = search(cor, seed, binary, parts, rerun)

        deck = spicerun.deck(cor, "driver and termination at the found codes, seed %d" % seed,
                             measure_body((pu, pd)), measure_control(vdd), levels=MEASURE_LEVELS, seed=seed)
        log = spicerun.run(deck, cor["dir"], "measure_seed%02d" % seed)
        values = read_values(log)
        read_measured_draws(log)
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
    print("# replica sweeps rerun with gmin stepping after source stepping alone failed: %d%s" % (
        len(rerun), "".join(" " + name for name in rerun)))
    for kind, (count, seconds) in cpu_profile(spicerun.cpu_ledger).items():
        print("# cpu %s: %d runs, %.1f s" % (kind, count, seconds))
    print("cpu_s = %.1f" % spicerun.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.BenchError) as err:
        print("cal: %s" % err, file=sys.stderr)
        sys.exit(1)
