"""Wire-load bench: the lane and the driver's timing margins with the TX output cells' wires doubled."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import model  # noqa: E402
import spicerun  # noqa: E402
import txclock  # noqa: E402
import update  # noqa: E402
from calsearch import driver_impedance  # noqa: E402
from measure import UI, BenchError  # noqa: E402

# Capacitors on {cwire} in each subcircuit whose wires are doubled. The legs are the
# driver's own, and every capacitor of sastune_tx sits on a net that joins two of these
# cells (mux to driver, code register to driver).
DOUBLED = {
    "tx_driver": 4,
    "tx_predrv": 7,
    "tx_leg_pu": 2,
    "tx_leg_pd": 2,
    "tx_mux2": 15,
    "tx_code_reg": 44,
    "sastune_tx": 26,
}
WIRE = "{cwire}"
DOUBLE_WIRE = "{2*cwire}"


def double_wires(text, expected):
    """TEXT with every {cwire} capacitor of the subcircuits in EXPECTED at {2*cwire}.

    Returns the new text and the count of capacitors changed in each subcircuit found.
    Any other use of cwire inside those subcircuits raises, since it would keep its load.
    """
    lines = text.splitlines(keepends=True)
    counts = {}
    current = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if current is not None:
                raise BenchError(".subckt %s inside %s" % (fields[1], current))
            if len(fields) < 2:
                raise BenchError("a .subckt line without a name")
            name = fields[1].lower()
            current = name if name in expected else ""
            if current:
                if current in counts:
                    raise BenchError("subcircuit %s defined twice" % current)
                counts[current] = 0
            continue
        if word == ".ends":
            if current is None:
                raise BenchError(".ends outside a subcircuit")
            current = None
            continue
        if not current or "cwire" not in line.lower():
            continue
        if word[0] == "c" and len(fields) >= 4 and fields[3] == WIRE and line.count(WIRE) == 1:
            lines[index] = line.replace(WIRE, DOUBLE_WIRE)
            counts[current] += 1
        else:
            raise BenchError("%s: cwire outside a plain capacitor: %s" % (current, line.strip()))
    if current is not None:
        raise BenchError("subcircuit %s has no .ends" % (current or "at the end"))
    return "".join(lines), counts


def doubled_corner(cor, folder):
    """The corner with its leaf netlist and SPICE levels taken from doubled copies in FOLDER.

    The copies are the bench's own; the product netlists are left as they are. Every
    subcircuit of DOUBLED must be found exactly once and with its expected count.
    """
    folder = Path(folder)
    levels = folder / "spice"
    levels.mkdir(parents=True, exist_ok=True)
    sources = [(cor["netlist"], folder / "cells_doubled.spice")]
    sources += [(spicerun.ROOT / "spice" / name, levels / name) for name in spicerun.SPICE_LEVELS]

    found = {}
    for source, copy in sources:
        text, counts = double_wires(Path(source).read_text(), DOUBLED)
        twice = set(counts) & set(found)
        if twice:
            raise BenchError("subcircuit %s defined in two files" % ", ".join(sorted(twice)))
        found.update(counts)
        copy.write_text(text)
    check_counts(found, DOUBLED)
    return dict(cor, netlist=folder / "cells_doubled.spice", levels=levels)


def check_counts(found, expected):
    missing = sorted(set(expected) - set(found))
    if missing:
        raise BenchError("no subcircuit %s to double" % ", ".join(missing))
    wrong = ["%s %d of %d" % (name, found[name], expected[name])
             for name in sorted(expected) if found[name] != expected[name]]
    if wrong:
        raise BenchError("capacitors doubled: %s" % ", ".join(wrong))


def impedance_range(pullup, pulldown):
    """Lowest and highest of the two sides' impedances."""
    values = (float(pullup), float(pulldown))
    if not all(value > 0 for value in values):
        raise BenchError("driver impedance %g, %g Ohm" % values)
    return min(values), max(values)


def margins(cor, folder, codes):
    """Pre-driver overlap, update glitch and leg-gate spread at CODES with the wires doubled."""
    notes, clock = txclock.run(cor, Path(folder) / "txclock", *codes, wire=DOUBLE_WIRE)
    steps = update.run(cor, Path(folder) / "update", *codes, wire=DOUBLE_WIRE)
    return notes, clock, steps


def main():
    cor = spicerun.corner()
    folder = cor["dir"]
    doubled = doubled_corner(cor, folder / "doubled")
    print("wire loads doubled: %s" % ", ".join("%s %d" % item for item in DOUBLED.items()))

    # the model fitted with normal wire loads, and the logic's codes on it
    params, figures, found, wave = model.lane_inputs(cor, folder)
    codes = (int(found["pu_code"]), int(found["pd_code"]))

    # The margin reruns go beside the lane, on the codes kept from normal loads.
    pool = ThreadPoolExecutor(1)
    try:
        reruns = pool.submit(margins, doubled, folder / "margins", codes)
        driver = lane.run(doubled, folder, params, figures, found, wave)
        notes, clock, steps = reruns.result()
    finally:
        pool.shutdown(cancel_futures=True)

    # DC impedance at the kept codes, normal and doubled wires (the lane's own run)
    normal = driver_impedance(cor, folder / "impedance_normal", *codes)
    wired = driver["pullup_ohm"], driver["pulldown_ohm"]
    low, high = impedance_range(*wired)
    print("cwire is a capacitance, so at codes kept from normal loads the driver's DC impedance"
          " cannot move with wire loads: pull-up %.2f/%.2f Ohm, pull-down %.2f/%.2f Ohm"
          " (normal/doubled)" % (normal[0], wired[0], normal[1], wired[1]))
    for note in notes:
        print("# " + note)
    for note, step in steps:
        print("# " + note)
        print("glitch_mv = %.3f" % step["glitch_mv"])
        if "leg_skew_ps" in step:
            print("leg_skew_ps = %.3f" % step["leg_skew_ps"])
    for name in ("overlap_ps", "ui_asymmetry_ps", "pad_delay_rise_ps", "pad_delay_fall_ps",
                 "pad_rise_time_ps", "pad_fall_time_ps"):
        print("%s = %.2f" % (name, clock[name]))
    print("min_ohm = %.2f" % low)
    print("max_ohm = %.2f" % high)
    spicerun.print_profile(folder)
    print("cpu_s = %.0f" % lane.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        if spicerun.PROFILE:
            spicerun.print_profile(spicerun.corner()["dir"])
        print("wireloads: %s" % error, file=sys.stderr)
        sys.exit(1)
