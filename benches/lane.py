"""Lane bench: PRBS7 words through the transistor TX, the long channel and the transistor RX.

The driver codes come from the RTL calibration sequencer, each of its trials decided by
the transistor replica's comparators. The delay setting is chosen here, in place of the
logic's eye trainer, from short runs of the RX clock path and a transistor run of the TX
die that places the data eye and the forwarded clock at the RX pads.
"""

import math
import re
import resource
import sys
from pathlib import Path

# The plot library is loaded before any simulation, so that a machine without it fails
# at once rather than after the lane.
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot  # noqa: E402,F401
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import modelrun  # noqa: E402
import prbs  # noqa: E402
import sampling  # noqa: E402
import spicerun  # noqa: E402
from calsearch import driver_impedance  # noqa: E402

from measure import BIT_RATE, EDGE, UI, WORD_PERIOD  # noqa: E402
SOURCE_OHM = 50
# Largest time step of every run here. Over the first 6 ns of the tt lane, 2 ps against 1 ps
# put the sampler clock edges 1.5 ps later (1.7 ps at most), moved the data at the sampling
# instants by at most 2.9 mV and took two thirds of the time; the clock-path runs that place
# the sampling instant use the same step. At 5 ps the lane stopped on a time step too small.
MAX_STEP = 2e-12
FLOP = "DFFHQNx1_ASAP7_75t_R"
LOAD = "INVx1_ASAP7_75t_R"

# The word flops around the IP stand for the logic. In the lane they are sources: on
# the TX side a PWL into a kit INVx1, timed to switch as the flop's QN would, and on the
# RX side the flop's D pin capacitance (the kit's Liberty, DFFHQNx1 pin D, by process
# corner), with the capture done on the waveform at the RX ck2 edges.
FLOP_INPUT_F = {"tt": 0.559e-15, "ss": 0.525e-15, "ff": 0.621e-15}
FLOP_SETUP = 15e-12         # about the largest setup and hold in the kit's DFFHQNx1 tables
FLOP_HOLD = 12e-12

DATA_SEED = 0x5A
AGGRESSOR_PATTERNS = ((9, 0x1F3), (15, 0x2B4D))     # (PRBS degree, seed) of each aggressor
MISMATCH_SEED = 11
# Each die draws its mismatch below its own instance, so a block bench that places the same
# blocks at its top level with the root "rx" or "tx" gives them the lane's offsets.
DIE_ROOTS = {"xrx.": "rx", "xtx.": "tx"}

RESET = 2e-9                # rst falls here, after the AC-coupled clock inputs settle
CODE_LOAD = RESET + 0.2e-9  # driver code register loaded once, ahead of the first word
# With the code registers held the forwarded clock reaches the RX pad from about 0.26 ns
# at tt, after a power-up glitch at 0.08 ns, so its first edge is looked for after this.
POWER_UP = 0.2e-9

# Latency bounds about 2 UI either side of the figures at tt and ss (0.94 ns TX at both,
# 0.95 and 0.97 ns RX), so a stream one word off, or an aggressor's, fails the bit check.
TX_LATENCY = (0.80e-9, 1.05e-9)     # flop launch to sampler input, first bit
RX_LATENCY = (0.82e-9, 1.10e-9)     # sampler input to the RX word flop edge, first bit of a word

# The forwarded clock reaches the RX pad only once the code register has loaded the clock
# driver's codes, and the CML clock path then takes up to about 3 ns to settle (ss, 0 C).
# Words before that are not compared, so the run is lengthened to keep a whole PRBS7 period
# after the settling that the fit's clock-path walk shows from its own start, plus this margin.
SETTLE_MARGIN = 1e-9
EYE_BITS = 48               # late part of the lane run that places the first bit
COMPARE_BITS = 127 + 16     # one PRBS7 period and the words cut at either end
SETTLED = 2e-12             # sampler clock edges this close to their final grid

# delay code

def delay_level(setting, line):
    """Level of thermometer line LINE at SETTING: high when the setting is above it."""
    return int(setting > line)


# subckt ports and the bench nets on them

def subckt_ports(cell, path):
    """Port names of CELL as its .subckt line in PATH lists them."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(cell), text,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise measure.BenchError("no .subckt %s in %s" % (cell, path))
    return [name.lower() for name in match.group(1).split() if "=" not in name]


def instance(name, cell, ports, net):
    nets = [net(port) for port in ports]
    rows = [" ".join(nets[i:i + 12]) for i in range(0, len(nets), 12)]
    return "%s %s %s" % (name, "\n+ ".join(rows), cell)


def level(bit):
    return "hi" if bit else "0"


def code_bit(code, bit, width=6):
    if not 0 <= code < 1 << width:
        raise ValueError("code %d out of range" % code)
    return (code >> bit) & 1


def tx_net(codes):
    pullup, pulldown = codes
    fixed = {"rep_dir": "hi", "ck2": "ck2_tx", "ck500": "ck500_tx", "vdd": "vdd_tx", "vss": "0"}
    own = {"ck8", "rst", "cal_ck", "txd_pad", "txc_pad", "cal_pad", "cmp_hi", "cmp_lo", "code_ld"}

    def net(port):
        if port in fixed:
            return fixed[port]
        if port in own or re.fullmatch(r"d[0-7]", port):
            return port
        match = re.fullmatch(r"(pu|rp|pd|rn)(\d)", port)
        if match:
            code = pullup if match.group(1) in ("pu", "rp") else pulldown
            return level(code_bit(code, int(match.group(2))))
        raise measure.BenchError("no bench net for port %s of sastune_tx" % port)
    return net


def rx_net(codes, setting, monitor):
    pullup, pulldown = codes
    fixed = {"term_en": "hi", "term_ld": "code_ld", "ck2": "ck2_rx", "ck500": "ck500_rx",
             "vdd": "vdd_rx", "vss": "0"}
    own = {"rxd_pad", "rxc_pad", "rst", "mon_q"}

    def net(port):
        if port in fixed:
            return fixed[port]
        if port in own or re.fullmatch(r"q[0-7]", port):
            return port
        match = re.fullmatch(r"(tpu|tpd|dly|mon_dly)(\d+)", port)
        if match:
            kind, bit = match.group(1), int(match.group(2))
            if kind == "tpu":
                return level(code_bit(pullup, bit))
            if kind == "tpd":
                return level(code_bit(pulldown, bit))
            return level(delay_level(setting if kind == "dly" else monitor, bit))
        raise measure.BenchError("no bench net for port %s of sastune_rx" % port)
    return net


def merged_kit_cells(names, folder):
    """Kit cells with each extracted wiring net merged into one node, its capacitance lumped.

    These are the bench's own flops and loads, outside the IP. Their PM_ wiring
    resistors cost more time than the rest of the lane's devices and move no
    figure of the IP, so each net keeps its ground and coupling capacitance only.
    """
    text = re.sub(r"\n\+", " ", spicerun.KIT_CELLS.read_text())
    ground = {}
    for match in re.finditer(r"^\.subckt (PM_\S+).*?$(.*?)^\.ends", text,
                             re.MULTILINE | re.DOTALL | re.IGNORECASE):
        total = 0.0
        for line in match.group(2).splitlines():
            fields = line.split("$")[0].split()
            if len(fields) >= 4 and fields[0][0] in "cC" and fields[2].lower() == "vss":
                total += spice_number(fields[3])
        ground[match.group(1).lower()] = total

    out = []
    for name in names:
        match = re.search(r"^\.subckt %s\b.*?^\.ends.*?$" % re.escape(name), text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise measure.BenchError("kit cell %s not found in %s" % (name, spicerun.KIT_CELLS))
        lines = [line.split("$")[0].split() for line in match.group(0).splitlines()]
        header = lines[0]
        body = [fields for fields in lines[1:-1] if fields and fields[0][0] != "*"]
        ports = {port.lower() for port in header[2:]}

        # one node for every wiring net, a port where the net has one
        node = {}
        lumped = []
        for fields in body:
            if not fields[0].lower().startswith("x_pm_"):
                continue
            pins = [pin.lower() for pin in fields[2:-1]]
            root = next((pin for pin in pins if pin in ports), pins[0])
            node.update((pin, root) for pin in pins)
            lumped.append((root, ground[fields[-1].lower()]))

        cell = [" ".join(header)]
        for fields in body:
            kind = fields[0][0].lower()
            if kind == "x":
                continue
            if kind == "m":
                pins = [node.get(pin.lower(), pin) for pin in fields[1:5]]
                rest = [f for f in fields[5:] if not f.lower().startswith("w=")]
                cell.append(" ".join(["N" + fields[0]] + pins + rest))
            elif kind in "cr":
                a, b = (node.get(pin.lower(), pin) for pin in fields[1:3])
                if a != b:
                    cell.append(" ".join([fields[0], a, b] + fields[3:]))
            else:
                raise measure.BenchError("kit cell %s: no merge rule for %s" % (name, fields[0]))
        cell += ["Cnet%d %s vss %.6gf" % (k, root, farad * 1e15)
                 for k, (root, farad) in enumerate(lumped) if farad > 0]
        cell.append(".ends")
        out.append("\n".join(cell))

    path = Path(folder) / "kit_cells_merged.sp"
    path.write_text("\n\n".join(out) + "\n")
    return path


def spice_number(text):
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise measure.BenchError("not a number: %s" % text)
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


# code registers held at their loaded code

REGISTER = "tx_code_reg"
# each die's code register, four instances in each
DIE_REGISTERS = {"sastune_tx.sp": REGISTER, "sastune_rx.sp": "rx_code_reg"}


def held_register(netlist_text, register=REGISTER):
    """A code register's output buffers alone, each fed by its code input as the loaded slave would.

    The lane loads its codes once and never again, so the register's latches hold still
    through the run and cost as much as if they switched. The update bench verifies the
    register itself. Every kept device has the name it has in the register, so a draw keyed
    by instance path gives it the same offset.
    """
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends" % register, text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise measure.BenchError("no .subckt %s in the netlist" % register)
    ports = match.group(1).split()
    outputs = [port for port in ports if re.fullmatch(r"q\d", port)]
    codes = {"s2[%s]" % port[1:]: "c" + port[1:] for port in outputs}
    stage = set(outputs) | {"b" + port[1:] for port in outputs} | set(codes) | {"vdd", "vss"}

    kept = []
    driven = set()
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        kind = fields[0][0].upper()
        pins = fields[1:5] if kind == "N" else fields[1:3]
        if kind not in "NC" or not set(pins) <= stage or (kind == "C" and set(pins) & set(codes)):
            continue
        kept.append(" ".join([fields[0]] + [codes.get(pin, pin) for pin in pins]
                             + fields[1 + len(pins):]))
        if kind == "N":
            driven.add(pins[0])
    missing = [port for port in outputs if port not in driven]
    if len(outputs) != 6 or missing:
        raise measure.BenchError("%s: no output buffer found for %s" % (register, missing or "six bits"))
    return "\n".join([".subckt %s_held %s" % (register, " ".join(ports))] + kept + [".ends"])


def held_levels(cor, folder):
    """SPICE levels with the dies' code registers held, written to FOLDER; returns their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(cor["netlist"]).read_text()
    held = []
    for register in dict.fromkeys(DIE_REGISTERS.values()):
        path = folder / ("%s_held.sp" % register)
        path.write_text(held_register(netlist_text, register) + "\n")
        held.append(path)
    source = Path(cor.get("levels", spicerun.ROOT / "spice"))
    levels = []
    for name in spicerun.SPICE_LEVELS:
        path = source / name
        if name in DIE_REGISTERS:
            register = DIE_REGISTERS[name]
            text, count = re.subn(r"(^X\S+\s.*\s)%s\s*$" % register, r"\g<1>%s_held" % register,
                                  path.read_text(), flags=re.MULTILINE | re.IGNORECASE)
            if count != 4:
                raise measure.BenchError("%s holds %d of %s, 4 expected" % (name, count, register))
            path = folder / name
            path.write_text(text)
        levels.append(path)
        if name == "tx_cal.sp":
            levels += held
    return levels


# deck parts

def pwl(name, node, starts, bits, high, edge=EDGE, stop=None):
    """PWL source holding bits[k] from starts[k], with EDGE ramps centred on each start.

    With STOP the source is a behavioural one that sets no breakpoints (see source()).
    """
    points = [(0.0, high * bits[0])]
    for start, previous, bit in zip(starts[1:], bits[:-1], bits[1:]):
        if bit != previous:
            points += [(start - edge / 2, high * previous), (start + edge / 2, high * bit)]
    return source(name, node, points, stop)


def pulse_points(high, delay, width, period, stop, edge=EDGE):
    """Corners of a PULSE(0 HIGH DELAY EDGE EDGE WIDTH PERIOD) source up to STOP."""
    points = [(0.0, 0.0)]
    start = delay
    while start < stop:
        points += [(start, 0.0), (start + edge, high), (start + edge + width, high),
                   (start + 2 * edge + width, 0.0)]
        start += period
    return points


def source(name, node, points, stop=None):
    """Voltage source through POINTS, as (time, value) pairs.

    Without STOP it is a PWL source. With STOP it is a B source on pwl(time), held at its
    last value to STOP and beyond. We use that form in the long runs, because ngspice sets a
    breakpoint at every corner of a PWL or PULSE source and cuts the next steps to a tenth,
    which cost the lane about a third of its time points. The value at every time point is
    the same, and a corner may fall inside a step.
    """
    pairs = ["%.3fp %.4g" % (t * 1e12, v) for t, v in points]
    if stop is None:
        rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
        return "%s %s 0 PWL(%s)" % (name, node, "\n+ ".join(rows))

    # pwl() in a B source wants rising times and extrapolates past its last point
    kept = []
    for time, value in points:
        while kept and kept[-1][0] >= time:
            kept.pop()
        kept.append((time, value))
    kept.append((max(stop, kept[-1][0]) + 1e-9, kept[-1][1]))
    pairs = ["%.3fp, %.4g" % (t * 1e12, v) for t, v in kept]
    rows = [", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "B%s %s 0 V = pwl(time, %s)" % (name[1:], node, ",\n+ ".join(rows))


def common(cor, stop=None):
    """Supplies, bench clock, reset and the code load; STOP as in source()."""
    vdd = cor["vdd"]
    clock = pulse_points(vdd, 0.0, UI - EDGE, 2 * UI, stop) if stop else None
    return "\n".join([
        ".option klu",
        "",
        "* supplies: TX and RX IP alone on vdd_tx and vdd_rx",
        "Vtx vdd_tx 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        "Vbench hi 0 {vdd}",
        "Vmid mid 0 {vdd/2}",
        "",
        "* bench clock, 8 GHz through 50 Ohm with 15 ps edges",
        source("Vck8", "ck8_source", clock, stop) if stop else
        "Vck8 ck8_source 0 PULSE(0 %g 0 %gp %gp %gp %gp)"
        % (vdd, EDGE * 1e12, EDGE * 1e12, (UI - EDGE) * 1e12, 2 * UI * 1e12),
        "Rck8 ck8_source ck8 %d" % SOURCE_OHM,
        source("Vrst", "rst", [(0.0, vdd), (RESET, vdd), (RESET + EDGE, 0.0)], stop),
        "",
        "* one load of the driver's and the termination's code registers after reset",
        source("Vcode_ld", "code_ld", [(0.0, 0.0), (CODE_LOAD, 0.0), (CODE_LOAD + EDGE, vdd),
                                       (CODE_LOAD + 250e-12, vdd),
                                       (CODE_LOAD + 250e-12 + EDGE, 0.0)], stop),
    ])


def calibration_port(cor, stop=None):
    vdd = cor["vdd"]
    clock = pulse_points(vdd, 0.0, 1000e-12 - EDGE, 2000e-12, stop) if stop else None
    return "\n".join([
        "* calibration port: precision 50 Ohm to mid-rail, comparators clocked at 500 MHz",
        "Rcal cal_pad mid 50",
        source("Vcalck", "cal_ck_source", clock, stop) if stop else
        "Vcalck cal_ck_source 0 PULSE(0 %g 0 %gp %gp %gp 2000p)"
        % (vdd, EDGE * 1e12, EDGE * 1e12, 1000 - EDGE * 1e12),
        "Rcalck cal_ck_source cal_ck %d" % SOURCE_OHM,
        "Xload_hi 0 hi cmp_hi cmp_hi_load %s" % LOAD,
        "Xload_lo 0 hi cmp_lo cmp_lo_load %s" % LOAD,
        "Xload_ck500 0 hi ck500_tx ck500_tx_load %s" % LOAD,
    ])


def tx(codes):
    ports = subckt_ports("sastune_tx", spicerun.ROOT / "spice" / "sastune_tx.sp")
    return "\n".join([
        "* TX die, driver and replica on the calibrated codes, replica driving high",
        instance("Xtx", "sastune_tx", ports, tx_net(codes)),
    ])


def tx_flops(words, edges, vdd, launch, stop=None):
    """Word sources on TX ck2: WORDS leave at EDGES plus the flop's clock to QN time.

    Each line is a PWL into a kit INVx1, so the input sees a kit gate's drive. LAUNCH is
    the flop's clock to output delay less the inverter's, both measured at the corner.
    """
    lines = ["* word sources on TX ck2, each a PWL into a kit inverter, as the flops launch"]
    starts = np.concatenate(([0.0], edges + launch))
    for k in range(8):
        bits = np.concatenate(([words[0, k]], words[:, k]))
        lines.append(pwl("Vd%d" % k, "dsource%d" % k, starts, 1 - bits, vdd, stop=stop))
        lines.append("Xtxdrive%d 0 hi dsource%d d%d %s" % (k, k, k, LOAD))
    return "\n".join(lines)


def channels(aggressors, vdd, stop=None):
    lines = [
        "* data trace, both aggressors switching through 50 Ohm, far ends at mid-rail",
        "Xdata_trace txd_pad rxd_pad a1tx a1rx a2tx a2rx 0 chan_long",
    ]
    for k, (starts, bits) in enumerate(aggressors, start=1):
        lines += [
            pwl("Va%d" % k, "a%dsource" % k, starts, bits, vdd, stop=stop),
            "Ra%dnear a%dsource a%dtx 50" % (k, k, k),
            "Ra%dfar a%drx mid 50" % (k, k),
        ]
    lines += [
        "",
        "* forwarded clock trace, its neighbours quiet and terminated",
        "Xclock_trace txc_pad rxc_pad c1tx c1rx c2tx c2rx 0 chan_long",
        "Rc1near c1tx mid 50",
        "Rc1far c1rx mid 50",
        "Rc2near c2tx mid 50",
        "Rc2far c2rx mid 50",
    ]
    return "\n".join(lines)


def rx(codes, setting, monitor, process="tt"):
    ports = subckt_ports("sastune_rx", spicerun.ROOT / "spice" / "sastune_rx.sp")
    lines = [
        "* RX die, termination on the TX codes",
        instance("Xrx", "sastune_rx", ports, rx_net(codes, setting, monitor)),
        "Xload_ck500rx 0 hi ck500_rx ck500_rx_load %s" % LOAD,
    ]
    if "mon_q" in ports:
        lines.append("Xload_monq 0 hi mon_q mon_q_load %s" % LOAD)
    lines += ["", "* D pins of the word flops on RX ck2"]
    lines += ["Cflop%d q%d 0 %.4gf" % (k, k, FLOP_INPUT_F[process] * 1e15) for k in range(8)]
    return "\n".join(lines)


def simulate(cor, folder, name, body, stop, probes, cells, levels=spicerun.SPICE_LEVELS, edit=None):
    """One transient of the lane's deck; EDIT, when given, rewrites the deck text first."""
    # The operating point does not converge with the self-biased clock receivers at
    # their trip points, so every run starts from zero with uic and powers the lane up.
    body = "\n".join([body, "", ".save %s" % " ".join(probes)])
    control = spicerun.transient(MAX_STEP, stop, probes, "%s.dat" % name)
    text = spicerun.deck(cor, name, body, control, levels=levels, extra=[cells], seed=MISMATCH_SEED,
                         roots=DIE_ROOTS)
    if edit is not None:
        text = edit(text)
    spicerun.run(text, folder, name, timeout_min=90)
    data = spicerun.read_wrdata(Path(folder) / ("%s.dat" % name), probes)
    data["time"] = data.pop("scale")
    return data


# timing helpers

def victim_launch_phase(clock_phase, fitted_clock_phase):
    """Phase (mod 1 UI) of the victim's launch reference at the TX pad in the lane.

    The fit's time 0 is the lone bit's rising crossing at the TX pad, and its clock phase is
    the forwarded clock's rising crossing at rxc_pad after it. The tx_timing run gives that
    crossing's phase at rxc_pad, so the launch sits the fit's clock phase before it. The
    0101 crossing of the tx_timing run is no stand-in, since it sat 2.7 to 4.7 ps before
    the lone bit's crossing.
    """
    values = np.array([clock_phase, fitted_clock_phase], dtype=float)
    if not np.isfinite(values).all():
        raise measure.BenchError("clock phases %s are not numbers" % values)
    return float((clock_phase - fitted_clock_phase) % UI)


def aggressor_patterns(phase, stop, quiet=False):
    # One bit past the run's end as well, since the model's copy of the lane's window takes
    # its aggressor bits up to the last victim bit that the window reaches.
    count = int(stop / UI) + 3
    starts = phase - UI + UI * np.arange(count)
    starts[0] = 0.0
    if quiet:
        return [(starts, np.zeros(count, dtype=int)) for _ in AGGRESSOR_PATTERNS]
    return [(starts, prbs.lfsr(count, order, seed)) for order, seed in AGGRESSOR_PATTERNS]


# runs

def tx_timing(cor, folder, codes, term, cells, levels=spicerun.SPICE_LEVELS, edit=None,
              clock_from=CODE_LOAD):
    """TX ck2 grid after reset, and the data eye and forwarded clock at the RX pads.

    The TX die runs with its data inputs held at 0101 0101, so that the data toggles
    every UI, into both traces and the RX pads with their pad_esd and rx_term. The
    word flops and the RX clock path are left out. Returns the first ck2 edge after
    reset, the phase (mod 1 UI) of the data edges at txd_pad, the data eye centre at
    rxd_pad and the forwarded clock's rising crossing at rxc_pad, each as a phase
    modulo 1 UI, the time of the forwarded clock's first rising crossing at rxc_pad, and
    the launch delay of the word sources. A kit flop toggling on TX ck2 and a kit inverter
    switched by a PWL, each into an inverter's input, give that delay.
    """
    vdd = cor["vdd"]
    stop = RESET + 2e-9
    term = " ".join(level(code_bit(code, bit)) for code in term for bit in reversed(range(6)))
    body = "\n\n".join([
        common(cor, stop),
        calibration_port(cor, stop),
        "* word inputs held at alternating bits, d0 leaves first",
        "\n".join("Vd%d d%d 0 %s" % (k, k, "{vdd}" if k % 2 else "0") for k in range(8)),
        tx(codes),
        channels(aggressor_patterns(0.0, stop, quiet=True), vdd, stop),
        "* RX pads and termination",
        "Xrxpad_data rxd_pad 0 pad_esd",
        "Xrxpad_clock rxc_pad 0 pad_esd",
        "Xrxterm_data rxd_pad hi %s vdd_rx 0 rx_term" % term,
        "Xrxterm_clock rxc_pad hi %s vdd_rx 0 rx_term" % term,
        "\n".join([
            "* a word flop toggling on TX ck2, and the inverter that stands for it",
            "Xprobe_flop 0 hi ck2_tx probe_qn probe_qn %s" % FLOP,
            "Xprobe_flop_load 0 hi probe_qn probe_flop_load %s" % LOAD,
            source("Vprobe", "probe_source",
                   pulse_points(vdd, RESET + PROBE_START - EDGE / 2, WORD_PERIOD / 2 - EDGE,
                                WORD_PERIOD, stop), stop),
            "Xprobe_inv 0 hi probe_source probe_out %s" % LOAD,
            "Xprobe_inv_load 0 hi probe_out probe_inv_load %s" % LOAD,
        ]),
    ])
    probes = ["v(ck2_tx)", "v(txd_pad)", "v(rxd_pad)", "v(rxc_pad)", "v(probe_qn)", "v(probe_out)"]
    data = simulate(cor, folder, "tx_timing", body, stop, probes, cells, levels, edit)
    time = data["time"]

    edges = measure.crossings(time, data["v(ck2_tx)"], vdd / 2, "rise")
    edges = edges[edges > RESET]
    if edges.size < 3:
        raise measure.BenchError("TX ck2 has %d rising edges after reset" % edges.size)
    periods = np.diff(edges[-3:])
    if np.abs(periods - WORD_PERIOD).max() > 2e-12:
        raise measure.BenchError("TX ck2 periods %s ps, not 500 ps" % np.round(periods * 1e12, 1))
    phase = measure.phase_of(edges[-3:], WORD_PERIOD)
    first = phase + WORD_PERIOD * math.ceil((edges[0] - WORD_PERIOD / 2 - phase) / WORD_PERIOD)

    late = time > stop - 0.75e-9
    phases = []
    for probe in ("v(txd_pad)", "v(rxd_pad)"):
        pad = data[probe][late]
        toggles = measure.crossings(time[late], pad, (pad.max() + pad.min()) / 2, "both")
        if toggles.size < 8:
            raise measure.BenchError("%s does not toggle with alternating data" % probe)
        phases.append(measure.phase_of(toggles, UI))
    clock = data["v(rxc_pad)"][late]
    clock_rise = measure.crossings(time[late], clock, (clock.max() + clock.min()) / 2, "rise")
    if clock_rise.size < 4:
        raise measure.BenchError("the forwarded clock at rxc_pad has %d rising edges"
                                   % clock_rise.size)
    eye_centre = (phases[1] + UI / 2) % UI
    # With the product's code registers the clock driver is off until they load, and the
    # pad moves as the supplies come up, so the first edge is looked for after CLOCK_FROM.
    loaded = time > clock_from
    arrival = measure.crossings(time[loaded], data["v(rxc_pad)"][loaded],
                                clock.min() + 0.75 * np.ptp(clock), "rise")
    if arrival.size == 0:
        raise measure.BenchError("the forwarded clock never reaches rxc_pad after %.2f ns"
                                 % (clock_from * 1e9))
    launch = source_launch(time, data, vdd, edges)
    return (first, phases[0], eye_centre, measure.phase_of(clock_rise, UI), float(arrival[0]),
            launch)


PROBE_START = 0.5e-9        # the inverter's PWL first rises this long after reset


def source_launch(time, data, vdd, edges):
    """Clock to QN of the toggling flop less the PWL to output delay of the inverter.

    Both are means over the rising and falling outputs in the second half of the run.
    """
    late = time > RESET + PROBE_START
    outputs = measure.crossings(time[late], data["v(probe_qn)"][late], vdd / 2, "both")
    flop = np.array([out - edges[edges < out].max() for out in outputs if (edges < out).any()])
    if flop.size < 2 or not (0 < flop.max() < WORD_PERIOD / 2):
        raise measure.BenchError("the probe flop's QN does not follow TX ck2: %s ps"
                                 % np.round(flop * 1e12, 1))
    inverter = measure.crossings(time[late], data["v(probe_out)"][late], vdd / 2, "both")
    switched = RESET + PROBE_START + np.arange(inverter.size) * WORD_PERIOD / 2
    gate = inverter - switched
    if inverter.size < 2 or not (0 < gate.min() and gate.max() < 50e-12):
        raise measure.BenchError("the probe inverter switches %s ps after its PWL"
                                 % np.round(gate * 1e12, 1))
    return float(flop.mean() - gate.mean())


def lane_body(cor, codes, term, setting, monitor, words, edges, aggressors, launch, stop=None):
    return "\n\n".join([
        common(cor, stop),
        calibration_port(cor, stop),
        tx(codes),
        tx_flops(words, edges, cor["vdd"], launch, stop),
        channels(aggressors, cor["vdd"], stop),
        rx(term, setting, monitor, cor.get("process", "tt")),
    ])


def stimulus(first_edge, aggressor_phase, stop):
    count = int(math.ceil((stop - first_edge) / WORD_PERIOD)) + 1
    edges = first_edge + WORD_PERIOD * np.arange(count)
    sent = prbs.prbs7(8 * count, DATA_SEED)
    return sent, prbs.words(sent), edges, aggressor_patterns(aggressor_phase, stop)


def measure_lane(cor, data, sent, first_edge, stop, setting, apertures):
    vdd = cor["vdd"]
    time = data["time"]

    settle = measure.settled_from(measure.crossings(time, data["v(xrx.ck)"], vdd / 2, "rise"), 2 * UI,
                                  SETTLED)
    din = data["v(xrx.din)"]
    late = time > stop - (EYE_BITS + 1) * UI
    vref = float(data["v(xrx.vref)"][late].mean())

    # The first bit is placed from the last EYE_BITS, short of a PRBS7 period, then moved
    # back by whole periods to the one launch that the TX latency bound allows. The eye
    # and energy start 8 UI after it.
    found = measure.eye(time, din, UI, sent, vref, t_start=stop - (EYE_BITS + 1) * UI,
                        t_stop=stop - UI).first_centre
    first_centre = measure.first_launch(found, first_edge, TX_LATENCY, prbs.PERIOD * UI)
    window = time > first_centre + 8 * UI
    vref = float(data["v(xrx.vref)"][window].mean())
    eye = measure.eye(time, din, UI, sent, vref, t_start=first_centre + 8 * UI, t_stop=stop - UI)

    # words taken once every sampled bit in them is a sent one
    capture = max(first_centre, settle) + RX_LATENCY[1]
    after = time > capture - WORD_PERIOD / 2
    inputs = np.array([data["v(q%d)" % k][after] for k in range(8)])
    word_edges, captured = measure.capture_inputs(time[after], inputs, data["v(ck2_rx)"][after], vdd,
                                                  FLOP_SETUP, FLOP_HOLD)
    check = measure.bit_check(captured, sent, word_edges[0], first_centre, UI, RX_LATENCY)

    # sampling instants of the even (CK) and odd (CKB) samplers against the eye centre
    offsets = sampling.sampling_offsets(time, data["v(xrx.ck)"], data["v(xrx.ckb)"], apertures,
                                        eye.first_centre, vdd / 2, settle)

    title = "lane, %s corner, delay setting %d: %.0f mV, %.2f UI"
    measure.plot_eye(eye, cor["dir"] / "eye.png", title
                     % (cor["name"], setting, eye.height_mv, eye.width_ui))
    powers = [-vdd * data["i(vtx)"], -vdd * data["i(vrx)"]]
    energy = measure.energy_pj_per_bit(time, powers, first_centre + 8 * UI, time[-1], BIT_RATE)

    return {"offsets": offsets, "vref": vref, "check": check, "eye": eye, "energy": energy,
            "tx_latency": first_centre - first_edge, "settle": settle,
            "first_centre": first_centre, "window": (first_centre + 8 * UI, stop - UI)}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def model_eye(cor, folder, binary, params, sent, aggressors, skew, codes, lane_figures,
              aggressor_delay):
    """Eye of the model's sampler input for the lane's own pattern and aggressor phase.

    The model's bit 0 leaves at time 0. A quiet run places its centre at the sampler input,
    which ties the model's time to the lane's and picks the aggressor bits that the lane had
    alongside each victim bit. The eye is then taken over the lane's own window.
    """
    quiet = [np.zeros(sent.size, dtype=int)] * 2
    _, time, v = modelrun.waveform(binary, params, Path(folder) / "quiet", sent, quiet, skew, codes)
    start, stop = lane_figures["window"]
    span = stop - start
    found = measure.eye(time, v, UI, sent, cor["vdd"] / 2, t_start=8 * UI,
                        t_stop=8 * UI + span).first_centre
    shift = round(found / UI)
    if not 0 <= shift < 8:
        raise measure.BenchError("the model's first bit is centred %.2f UI after its launch" % (found / UI))
    victim_launch = lane_figures["first_centre"] - found

    # victim bits up to the end of the lane's window, and the aggressor bits beside them
    count = min(sent.size, int(math.ceil((stop - victim_launch) / UI)) + 1)
    victim = sent[:count]
    streams = [measure.aligned_stream(starts, bits, victim_launch + skew - aggressor_delay,
                                      count, UI) for starts, bits in aggressors]
    _, time, v = modelrun.waveform(binary, params, Path(folder) / "lane", victim, streams, skew, codes)
    return measure.eye(time, v, UI, victim, cor["vdd"] / 2, t_start=found + 8 * UI,
                       t_stop=found + 8 * UI + span)


def run(cor, root, params, fitted, found, wave_binary, levels=None, edit=None):
    """The transistor lane on the codes that the logic found on the model, and the comparison.

    FITTED holds the fit's figures (aperture, clock settling, aggressor launch delay), FOUND
    the logic's codes and the worst aggressor skew. LEVELS replaces the SPICE level files
    (by default those of held_levels), and EDIT, a function of the deck text, rewrites both
    transistor decks before they run, for a lane on modified netlists. Returns the driver's
    DC impedances at the codes on the corner's netlist.
    """
    runs = root / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    print("mismatch: every FinFET of the IP draws its threshold offset from seed %d"
          % MISMATCH_SEED)

    codes = (int(found["pu_code"]), int(found["pd_code"]))
    term = (int(found["term_pu"]), int(found["term_pd"]))
    setting, monitor = int(found["dly_code"]), int(found["mon_code"])
    skew = float(found["skew"])
    print("codes from the logic on the model: driver %d/%d, termination %d/%d, delay setting %d,"
          " monitor setting %d" % (codes + term + (setting, monitor)))
    pullup, pulldown = driver_impedance(cor, root / "impedance", *codes)

    # TX timing and the forwarded clock's arrival
    cells = merged_kit_cells([FLOP, LOAD], runs)
    clock_from = CODE_LOAD
    if levels is None:
        levels, clock_from = held_levels(cor, runs), POWER_UP
    first_edge, pad_phase, centre, clock_phase, clock_arrival, launch = tx_timing(
        cor, runs, codes, term, cells, levels, edit, clock_from)
    print("word sources: launched %.1f ps after each TX ck2 edge, as the kit flop at this corner"
          % (launch * 1e12))

    # lane, aggressors at the model's worst skew from the victim's launch at the TX pad
    settling = float(fitted["clock_settling"])
    apertures = sampling.apertures(fitted)
    settled = clock_arrival + settling + SETTLE_MARGIN
    print("rx clock path: settles %.2f ns after the first pad edge in the fit's walk;"
          " the forwarded clock reaches the RX pad at %.2f ns" % (settling * 1e9, clock_arrival * 1e9))
    stop = max(first_edge + TX_LATENCY[1], settled) + RX_LATENCY[1] + COMPARE_BITS * UI
    aggressor_delay = float(fitted["aggressor_delay"])
    victim_phase = victim_launch_phase(clock_phase, float(fitted["clock_phase_ps"]) * 1e-12)
    aggressor_phase = (victim_phase + skew - aggressor_delay) % UI
    print("victim launch at the TX pad: phase %.2f ps from the forwarded clock at rxc_pad, as in"
          " the fit's pulse run (the 0101 pattern crosses its own mid level at %.2f ps);"
          " aggressors launched at phase %.2f ps"
          % (victim_phase * 1e12, pad_phase * 1e12, aggressor_phase * 1e12))
    sent, words, edges, aggressors = stimulus(first_edge, aggressor_phase, stop)
    probes = ["v(xrx.din)", "v(xrx.vref)", "v(xrx.ck)", "v(xrx.ckb)", "v(ck2_rx)", "i(vtx)",
              "i(vrx)"]
    probes += ["v(q%d)" % k for k in range(8)]
    body = lane_body(cor, codes, term, setting, monitor, words, edges, aggressors, launch, stop)
    data = simulate(cor, runs, "lane", body, stop, probes, cells, levels, edit)
    figures = measure_lane(cor, data, sent, first_edge, stop, setting, apertures)
    check, eye = figures["check"], figures["eye"]

    # the model's eye of the same pattern
    model = model_eye(cor, root / "model_eye", wave_binary, params, sent, aggressors, skew, codes,
                      figures, aggressor_delay)
    error = measure.height_error_pct(model.height_mv, eye.height_mv)

    # margins at each lane's own sampling instants
    instants = modelrun.sampling_instants(wave_binary, params, root / "model_eye" / "instants", setting)
    margins = sampling.margins(eye, figures["offsets"], model, instants)

    print("aggressors: PRBS%d and PRBS%d, victim PRBS7, %.1f ps after the victim at the TX pads"
          % (AGGRESSOR_PATTERNS[0][0], AGGRESSOR_PATTERNS[1][0], skew * 1e12))
    print("sampling instants from the eye centre at the sampler input: %.1f ps on CK,"
          " %.1f ps on CKB, each its clock crossing plus its own aperture (%.2f and %.2f ps)"
          % tuple(value * 1e12 for value in tuple(figures["offsets"]) + apertures))
    print("model's own sampling instants from its eye centre at setting %d: %.1f ps on CK,"
          " %.1f ps on CKB" % ((setting,) + tuple(value * 1e12 for value in margins.model_offsets)))
    print("eye opening at the sampling instants: %.1f and %.1f mV on CK and CKB (model %.1f and"
          " %.1f mV)" % (margins.transistor_each_mv + margins.model_each_mv))
    print("vref %.1f mV over the eye window" % (figures["vref"] * 1e3))
    print("rx clock settled in the lane at %.2f ns, %.2f ns allowed for"
          % (figures["settle"] * 1e9, settled * 1e9))
    print("received bits trail the sent ones by %d" % -check.lag)
    print("bits simulated: %d UI, of which %d compared" % (round(stop / UI), check.compared))
    print("model eye of the same %d UI: %.2f mV, %.4f UI (schematic %.2f mV, %.4f UI)"
          % (round((figures["window"][1] - figures["window"][0]) / UI), model.height_mv,
             model.width_ui, eye.height_mv, eye.width_ui))
    print("mismatch_seed = %d" % MISMATCH_SEED)
    print("aggressor_skew_ui = %.4f" % (skew / UI))
    print("sampling_ck_ps = %.2f" % (figures["offsets"][0] * 1e12))
    print("sampling_ckb_ps = %.2f" % (figures["offsets"][1] * 1e12))
    print("sampling_offset_ui = %.4f" % sampling.offset_ui(figures["offsets"]))
    print("margin_mv = %.2f" % margins.transistor_mv)
    print("model_margin_mv = %.2f" % margins.model_mv)
    print("margin_error_pct = %.2f" % margins.error_pct)
    print("tx_latency_ns = %.4f" % (figures["tx_latency"] * 1e9))
    print("rx_latency_ns = %.4f" % (check.latency * 1e9))
    print("errors = %d" % check.errors)
    print("bits = %d" % check.compared)
    print("eye_height_mv = %.2f" % eye.height_mv)
    print("eye_width_ui = %.4f" % eye.width_ui)
    print("model_eye_height_mv = %.2f" % model.height_mv)
    print("model_eye_width_ui = %.4f" % model.width_ui)
    print("eye_height_error_pct = %.2f" % error)
    print("energy_pj_per_bit = %.4f" % figures["energy"])
    print("pu_code = %d" % codes[0])
    print("pd_code = %d" % codes[1])
    print("term_pu_code = %d" % term[0])
    print("term_pd_code = %d" % term[1])
    print("dly_setting = %d" % setting)
    print("mon_setting = %d" % monitor)
    print("pullup_ohm_driver = %.2f" % pullup)
    print("pulldown_ohm_driver = %.2f" % pulldown)
    return {"pullup_ohm": pullup, "pulldown_ohm": pulldown}
