"""Update bench: driver and RX termination code steps across the 31/32 carry through their code registers in an idle word."""

import resource
import sys
from pathlib import Path

import numpy as np


sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
from calsearch import find_codes  # noqa: E402
from measure import EDGE  # noqa: E402

LEVELS = ["chan_long.sp", "tx_driver.sp", "rx_term.sp"]
BITS = 6
STEP = 1e-12
INTERVAL = 1.2e-9           # between loads, long enough for the far end to settle
FIRST_LOAD = 0.3e-9
BEFORE = 100e-12            # old level: the far end just before the load
AFTER = 200e-12             # new level: the far end just before the next load

# The run ends 0.2 ps past the last window. Stopped at exactly 14.7 ns, on the 1 ps grid that
# the time points follow, ngspice gave up at the stop time with a time step of 1.25e-24 s.
TAIL = 0.2e-12

# the carry and back on each side, PD first; None holds the calibrated code
LOADS = [
    (None, 31, None),
    (None, 32, "pd 31 to 32"),
    (None, 31, "pd 32 to 31"),
    (31, None, None),
    (32, None, "pu 31 to 32"),
    (31, None, "pu 32 to 31"),
]
SEGMENTS = [32, 16, 8, 4, 2, 1]

# The termination steps follow the driver's, on its own register. Its first load, with the
# calibrated codes, goes with the driver's first, because the register starts from zero.
TERM_LOADS = [
    (None, 31, None),
    (None, 32, "term pd 31 to 32"),
    (None, 31, "term pd 32 to 31"),
    (31, None, None),
    (32, None, "term pu 31 to 32"),
    (31, None, "term pu 32 to 31"),
]


def load_times():
    return [FIRST_LOAD + k * INTERVAL for k in range(len(LOADS))]


def term_load_times():
    """Loads of the termination register: the power-up load, then its own steps."""
    last = load_times()[-1]
    return [FIRST_LOAD] + [last + (k + 1) * INTERVAL for k in range(len(TERM_LOADS))]


def stop_time():
    return term_load_times()[-1] + INTERVAL


def code_pwl(name, node, times, values, vdd):
    """Code bit held between loads, changing half an interval ahead of each load."""
    points = [(0.0, values[0])]
    for time, previous, value in zip(times[1:], values[:-1], values[1:]):
        if value != previous:
            middle = time - INTERVAL / 2
            points += [(middle - EDGE / 2, previous), (middle + EDGE / 2, value)]
    text = " ".join("%.2fp %g" % (t * 1e12, v * vdd) for t, v in points)
    return "%s %s 0 PWL(%s)" % (name, node, text)


def load_pwl(times, vdd, name="Vld", node="code_ld"):
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time - EDGE / 2, 0.0), (time + EDGE / 2, vdd),
                   (time + INTERVAL / 2 - EDGE / 2, vdd), (time + INTERVAL / 2 + EDGE / 2, 0.0)]
    return "%s %s 0 PWL(%s)" % (name, node, " ".join("%.2fp %g" % (t * 1e12, v) for t, v in points))


def static_code(prefix, code):
    return "\n".join("V%s%d %s%d 0 %s" % (prefix, bit, prefix, bit, "{vdd}" if (code >> bit) & 1 else "0")
                     for bit in range(BITS))


def body(cor, pu_cal, pd_cal, wire="{cwire}"):
    vdd = cor["vdd"]
    times = load_times()
    pu = [pu_cal if step[0] is None else step[0] for step in LOADS]
    pd = [pd_cal if step[1] is None else step[1] for step in LOADS]
    term_times = term_load_times()
    term_pu = [pu_cal] + [pu_cal if step[0] is None else step[0] for step in TERM_LOADS]
    term_pd = [pd_cal] + [pd_cal if step[1] is None else step[1] for step in TERM_LOADS]
    pins = " ".join("%d" % bit for bit in reversed(range(BITS)))
    lines = [
        ".option klu",
        "",
        "* supplies",
        "Vtx vdd 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        "Vmid mid 0 {vdd/2}",
        "",
        "* idle word: data low, codes loaded on code_ld",
        "Vdin din 0 0",
        load_pwl(times, vdd),
    ]
    for bit in range(BITS):
        lines.append(code_pwl("Vcu%d" % bit, "cu%d" % bit, times, [(c >> bit) & 1 for c in pu], vdd))
        lines.append(code_pwl("Vcd%d" % bit, "cd%d" % bit, times, [(c >> bit) & 1 for c in pd], vdd))
    lines += [
        "",
        "* code registers and data driver",
        "Xreg_pu code_ld %s %s vdd 0 tx_code_reg" % (" ".join("cu" + b for b in pins.split()),
                                                     " ".join("pu" + b for b in pins.split())),
        "Xreg_pd code_ld %s %s vdd 0 tx_code_reg" % (" ".join("cd" + b for b in pins.split()),
                                                     " ".join("pd" + b for b in pins.split())),
        "Xdrv din txd_pad %s %s vdd 0 tx_driver" % (" ".join("pu" + b for b in pins.split()),
                                                    " ".join("pd" + b for b in pins.split())),
        "Xtxpad txd_pad 0 pad_esd",
    ]
    lines += ["Cpu%d pu%d 0 %s\nCpd%d pd%d 0 %s" % (bit, bit, wire, bit, bit, wire) for bit in range(BITS)]
    lines += [
        "",
        "* long trace, aggressors quiet and terminated at both ends",
        "Xtrace txd_pad rxd_pad a1tx a1rx a2tx a2rx 0 chan_long",
        "Ra1near a1tx mid 50",
        "Ra1far a1rx mid 50",
        "Ra2near a2tx mid 50",
        "Ra2far a2rx mid 50",
        "",
        "* RX pad, termination codes through their register on term_ld",
        "Xrxpad rxd_pad 0 pad_esd",
        load_pwl(term_times, vdd, "Vtld", "term_ld"),
    ]
    for bit in range(BITS):
        lines.append(code_pwl("Vtu%d" % bit, "rtu%d" % bit, term_times,
                              [(c >> bit) & 1 for c in term_pu], vdd))
        lines.append(code_pwl("Vtd%d" % bit, "rtd%d" % bit, term_times,
                              [(c >> bit) & 1 for c in term_pd], vdd))
    lines += [
        "Xreg_tpu term_ld %s %s vdd_rx 0 rx_code_reg" % (" ".join("rtu" + b for b in pins.split()),
                                                         " ".join("tpu" + b for b in pins.split())),
        "Xreg_tpd term_ld %s %s vdd_rx 0 rx_code_reg" % (" ".join("rtd" + b for b in pins.split()),
                                                         " ".join("tpd" + b for b in pins.split())),
        "Xterm rxd_pad vdd_rx %s %s vdd_rx 0 rx_term" % (" ".join("tpu" + b for b in pins.split()),
                                                          " ".join("tpd" + b for b in pins.split())),
    ]
    lines += ["Ctpu%d tpu%d 0 {cwire}\nCtpd%d tpd%d 0 {cwire}" % (bit, bit, bit, bit) for bit in range(BITS)]
    return "\n".join(lines)


def probes():
    names = ["v(rxd_pad)", "v(txd_pad)"]
    names += ["v(pu%d)" % bit for bit in reversed(range(BITS))]
    names += ["v(pd%d)" % bit for bit in reversed(range(BITS))]
    names += ["v(xdrv.x%d.gn)" % weight for weight in SEGMENTS]
    for side in ("pu", "pd"):
        names += ["v(t%s%d)" % (side, bit) for bit in reversed(range(BITS))]
        names += ["v(xterm.g%s%d)" % (side[1], bit) for bit in reversed(range(BITS))]
    return names


def simulate(cor, folder, pu_cal, pd_cal, wire="{cwire}"):
    names = probes()
    stop = stop_time()
    control = spicerun.transient(STEP, stop + TAIL, names, "update.dat")
    text = spicerun.deck(cor, "update", body(cor, pu_cal, pd_cal, wire) + "\n\n.save %s" % " ".join(names),
                         control, levels=LEVELS)
    spicerun.run(text, folder, "update")
    data = spicerun.read_wrdata(Path(folder) / "update.dat", names, stop=stop)
    data["time"] = data.pop("scale")
    return data


def term_step(time, data, load, side, vdd):
    """Far-end glitch, register output spread and leg gate spread of one termination step.

    SIDE is "pu" or "pd". The step is judged from just before LOAD to the next load.
    """
    if side not in ("pu", "pd"):
        raise measure.BenchError("termination side %r is neither pu nor pd" % side)
    enables = ["v(t%s%d)" % (side, bit) for bit in reversed(range(BITS))]
    gates = ["v(xterm.g%s%d)" % (side[1], bit) for bit in reversed(range(BITS))]
    missing = [name for name in ["v(rxd_pad)"] + enables + gates if name not in data]
    if missing:
        raise measure.BenchError("no vector %s in the update run" % ", ".join(missing))
    time = np.asarray(time, dtype=float)
    short = [name for name in ["v(rxd_pad)"] + enables + gates if len(data[name]) != time.size]
    if short:
        raise measure.BenchError("%s not as long as the time axis" % ", ".join(short))
    window = (time >= load - BEFORE) & (time <= load + INTERVAL)
    glitch = measure.update_glitch(time[window], np.asarray(data["v(rxd_pad)"])[window], load,
                                   load + INTERVAL, BEFORE, AFTER)
    enable_skew = measure.switch_skew(time[window], [np.asarray(data[n])[window] for n in enables],
                                      vdd / 2, load)
    leg_skew = measure.switch_skew(time[window], [np.asarray(data[n])[window] for n in gates],
                                   vdd / 2, load)
    return glitch, enable_skew, leg_skew


def driver_steps(cor, data):
    """Note line and figures of each of the driver's 31/32 steps in an update run."""
    time = data["time"]
    vdd = cor["vdd"]

    steps = []
    for load, step in zip(load_times(), LOADS):
        if step[2] is None:
            continue
        side = step[2][:2]
        window = (time >= load - BEFORE) & (time <= load + INTERVAL)
        glitch = measure.update_glitch(time[window], data["v(rxd_pad)"][window], load,
                                       load + INTERVAL, BEFORE, AFTER)
        enables = [data["v(%s%d)" % (side, bit)][window] for bit in reversed(range(BITS))]
        enable_skew = measure.switch_skew(time[window], enables, vdd / 2, load)
        note = "%s: far end %.1f to %.1f mV, register outputs within %.2f ps" % (
            step[2], 1e3 * glitch.old, 1e3 * glitch.new, 1e12 * enable_skew)
        figures = {"glitch_mv": 1e3 * glitch.excursion}
        if side == "pd":
            gates = [data["v(xdrv.x%d.gn)" % weight][window] for weight in SEGMENTS]
            leg_skew = measure.switch_skew(time[window], gates, vdd / 2, load)
            note += ", leg gates within %.2f ps" % (1e12 * leg_skew)
            figures["leg_skew_ps"] = 1e12 * leg_skew
        figures["enable_skew_ps"] = 1e12 * enable_skew
        steps.append((note, figures))
    return steps


def run(cor, folder, pu_cal, pd_cal, wire="{cwire}"):
    """The driver's four 31/32 steps around the given codes: a note line and the figures of each.

    WIRE is the load of the register outputs that the bench draws between register and driver.
    """
    return driver_steps(cor, simulate(cor, folder, pu_cal, pd_cal, wire))


def main():
    cor = spicerun.corner()
    folder = cor["dir"]
    pu_cal, pd_cal, _ = find_codes(cor, folder / "cal")
    print("# calibrated codes: pu %d, pd %d" % (pu_cal, pd_cal))
    data = simulate(cor, folder, pu_cal, pd_cal)
    for note, figures in driver_steps(cor, data):
        print("# " + note)
        for name, value in figures.items():
            print("%s = %.3f" % (name, value))

    time, vdd = data["time"], cor["vdd"]

    for load, step in zip(term_load_times()[1:], TERM_LOADS):
        if step[2] is None:
            continue
        glitch, enable_skew, leg_skew = term_step(time, data, load, step[2].split()[1], vdd)
        print("# %s: far end %.1f to %.1f mV, register outputs within %.2f ps, leg gates within %.2f ps"
              % (step[2], 1e3 * glitch.old, 1e3 * glitch.new, 1e12 * enable_skew, 1e12 * leg_skew))
        print("term_glitch_mv = %.3f" % (1e3 * glitch.excursion))
        print("term_leg_skew_ps = %.3f" % (1e12 * leg_skew))
        print("term_enable_skew_ps = %.3f" % (1e12 * enable_skew))

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print("cpu_s = %.1f" % sum(u.ru_utime + u.ru_stime for u in usage))


if __name__ == "__main__":
    try:
        main()
    except (measure.BenchError) as error:
        print("update: %s" % error, file=sys.stderr)
        sys.exit(1)
