"""Run ngspice decks for the sastune benches and read back their vectors."""

import hashlib
import json
import math
import os
import re
import resource
import subprocess
import threading
from pathlib import Path

import numpy as np

from measure import BenchError

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
KIT_CELLS = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"

# hand-written levels above the xschem leaves, in dependency order
SPICE_LEVELS = [
    "chan_long.sp",
    "chan_short.sp",
    "tx_driver.sp",
    "tx_cal.sp",
    "tx_serializer.sp",
    "sastune_tx.sp",
    "rx_term.sp",
    "sastune_rx.sp",
]

# Log lines that void a run. ngspice exits 0 after some of them (a missing vector, for
# one). The captured logs in the tests exercise the first four alternatives alone; the
# rest are kept for messages that might come without an "error" word.
FATAL = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|doanalyses|"
    r"singular matrix|no such vector|could not find|unknown subckt|unable to find definition",
    re.IGNORECASE,
)
BENIGN = re.compile(r"warning|no compatibility mode selected|error\(s\) found in .control", re.IGNORECASE)

# mismatch draw
MISMATCH_REQUEST = "* mismatch draw "
MISMATCH_OFF = ".param mismatch=0"
MISMATCH_ON = ".param mismatch=1"
WHOLE_DECK = {"": "deck"}
LISTING_BEGIN = "mismatch device listing begins"
LISTING_END = "mismatch device listing ends"
LISTED_DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\S*)\s+(.*)$", re.IGNORECASE)

# (name, CPU seconds) of every ngspice run of this process, in order
cpu_ledger = []


def cpu_seconds():
    """CPU seconds of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def corner():
    """Corner settings as signoff passes them to a command bench."""
    env = os.environ
    need = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [k for k in need if not env.get(k)]
    if missing:
        raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
    return {
        "name": env["SIGNOFF_CORNER"],
        "process": env.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(env["SIGNOFF_VDD"]),
        "temp": float(env["SIGNOFF_TEMP"]),
        "rfactor": float(env["SIGNOFF_RFACTOR"]),
        "cfactor": float(env["SIGNOFF_CFACTOR"]),
        "cwire": float(env["SIGNOFF_CWIRE"]),
        "vt_sigma_fin": float(env.get("SIGNOFF_VT_SIGMA_FIN", "0.025")),
        "header": Path(env["SIGNOFF_HEADER"]),
        "netlist": Path(env["SIGNOFF_NETLIST"]),
        "dir": Path(env["SIGNOFF_DIR"]),
    }


def includes(cor, levels=SPICE_LEVELS, extra=(), seed=None, roots=None):
    """Include lines: corner header, mismatch switch, the leaf netlist, then the SPICE levels.

    With SEED every FinFET that carries delvtrand gets a threshold offset, sigma
    vt_sigma_fin over the square root of its fins, drawn from the seed and the device's
    path below its die root. ROOTS maps instance path prefixes to die names (the lane's
    {"xrx.": "rx", "xtx.": "tx"}); without it every device is keyed by its whole path.
    The draw is made by run(), which reads the request from the mismatch line written
    here. mismatch_vt stays 0 in the run itself and gives each device's sigma in run()'s
    listing pre-pass.
    """
    lines = []
    if seed is not None:
        lines.append(mismatch_request(cor, seed, roots))
    lines += [
        ".include %s" % cor["header"],
        MISMATCH_OFF,
        ".func mismatch_vt(n) {mismatch*vt_sigma_fin/sqrt(n)}",
        ".include %s" % cor["netlist"],
    ]
    # a bench with its own edited copies of the levels names their folder in the corner
    folder = Path(cor.get("levels", ROOT / "spice"))
    for name in levels:
        path = folder / name
        if not path.exists():
            raise BenchError("missing SPICE level %s" % path)
        lines.append(".include %s" % path)
    lines += [".include %s" % p for p in extra]
    return "\n".join(lines)


def deck(cor, title, body, control, levels=SPICE_LEVELS, extra=(), seed=None, roots=None):
    """A whole deck: title, includes, the bench's circuit, then its .control lines."""
    return "\n".join([
        "* %s, %s corner" % (title, cor["name"]),
        includes(cor, levels, extra, seed, roots),
        "",
        body.strip("\n"),
        "",
        ".control",
        "set wr_singlescale",
    ] + list(control) + [".endc", ".end", ""])


def transient(step, stop, probes, data, uic=True):
    """Control lines for a transient run that writes PROBES to DATA with wrdata."""
    return [
        "tran %g %g 0 %g%s" % (step, stop, step, " uic" if uic else ""),
        "wrdata %s %s" % (data, " ".join(probes)),
    ]


def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nosdi %s\n" % OSDI
    )


def kit_cells(names, folder):
    """Copy kit standard cells into the run folder with N device names.

    The kit's netlist names its FinFETs M..., which ngspice binds to its own MOS
    models; the BSIM-CMG OSDI model needs the N prefix, so the copy is renamed.
    """
    text = KIT_CELLS.read_text()
    out = []
    for name in names:
        match = re.search(r"^\.subckt %s\b.*?^\.ends.*?$" % re.escape(name), text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError("kit cell %s not found in %s" % (name, KIT_CELLS))
        body = re.sub(r"^M(\S+)", r"NM\1", match.group(0), flags=re.MULTILINE)
        out.append(body)
    path = Path(folder) / "kit_cells.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def kit_cells_extracted(names, folder):
    """Copy kit standard cells with their extracted wiring, ready for the OSDI model.

    Each cell's PM_ wiring subckts come along. Drop W, which the OSDI BSIM-CMG
    refuses (nfin sets the width). Raise the 10 uOhm straps to 1 mOhm, because
    ngspice's operating point of a kit flip-flop turns to NaN with them.
    """
    text = KIT_CELLS.read_text()
    full = []
    for name in names:
        full.append(name)
        full += sorted(set(re.findall(r"^\.subckt (PM_%s%%\S+)" % re.escape(name), text,
                                      re.MULTILINE | re.IGNORECASE)))
    path = kit_cells(full, folder)
    body = re.sub(r"\s+W=\S+", "", path.read_text(), flags=re.IGNORECASE)
    body = re.sub(r"^(r\S+\s+\S+\s+\S+\s+)1e-0?5\b", r"\g<1>1e-3", body,
                  flags=re.MULTILINE | re.IGNORECASE)
    path.write_text(body)
    return path


def check_log(log_text, name):
    for line in log_text.splitlines():
        if FATAL.search(line) and not BENIGN.search(line):
            raise BenchError("%s: %s" % (name, line.strip()))


# CPU seconds of every process started through timed(), as (label, seconds), in the
# order they ended
PROFILE = []
_PROFILE_LOCK = threading.Lock()


def timed(command, cwd, output, label, timeout_s=None, errors=None):
    """Run COMMAND in CWD with its output in the file OUTPUT; returns (exit code, CPU seconds).

    The CPU time is the process's own and its children's, from wait4, so that runs going
    on side by side in other threads do not count. ERRORS, a path, keeps stderr apart from
    OUTPUT. A run past TIMEOUT_S is killed and raises.
    """
    output = Path(output)
    killed = threading.Event()
    with open(output, "w") as out:
        err = subprocess.STDOUT if errors is None else open(errors, "w")
        try:
            proc = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=err, text=True)
        except FileNotFoundError:
            raise BenchError("%s: %s is not on PATH" % (label, command[0]))
        finally:
            if errors is not None:
                err.close()

        def kill():
            killed.set()
            proc.kill()

        timer = threading.Timer(timeout_s, kill) if timeout_s else None
        if timer:
            timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            if timer:
                timer.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with _PROFILE_LOCK:
        PROFILE.append((label, seconds))
    if killed.is_set():
        raise BenchError("%s: timed out after %d s" % (label, timeout_s))
    return proc.returncode, seconds


def profile_table(root=None):
    """Lines of the CPU profile, one for each timed process, labels relative to ROOT."""
    with _PROFILE_LOCK:
        rows = list(PROFILE)
    lines = []
    for label, seconds in rows:
        if root is not None:
            try:
                label = str(Path(label).relative_to(root))
            except ValueError:
                pass
        lines.append("%-44s %8.1f" % (label, seconds))
    return lines


def print_profile(folder):
    """Print the CPU profile of every timed run with its total, and keep it in FOLDER."""
    lines = ["CPU seconds of each run, in the order they ended:"]
    lines += ["  " + line for line in profile_table(folder)]
    with _PROFILE_LOCK:
        total = sum(seconds for _, seconds in PROFILE)
    lines.append("  %-44s %8.1f" % ("all runs", total))
    print("\n".join(lines))
    Path(folder, "cpu_profile.txt").write_text("\n".join(lines) + "\n")


def mismatch_request(cor, seed, roots=None):
    """The deck line that asks run() for a mismatch draw of SEED under ROOTS."""
    if "vt_sigma_fin" not in cor:
        raise BenchError("a mismatch draw needs vt_sigma_fin in the corner")
    roots = WHOLE_DECK if roots is None else roots
    if not roots or not all(isinstance(prefix, str) and isinstance(root, str) and root
                            and "/" not in root for prefix, root in roots.items()):
        raise BenchError("die roots must map path prefixes to names without a slash: %r" % (roots,))
    request = {"seed": int(seed), "vt_sigma_fin": float(cor["vt_sigma_fin"]),
               "roots": {prefix.lower(): root for prefix, root in roots.items()}}
    return MISMATCH_REQUEST + json.dumps(request, sort_keys=True)


def read_request(deck):
    """The mismatch request in DECK, or None when the deck asks for none."""
    lines = [line for line in deck.splitlines() if line.startswith(MISMATCH_REQUEST)]
    if not lines:
        return None
    if len(lines) > 1:
        raise BenchError("%d mismatch requests in one deck" % len(lines))
    try:
        request = json.loads(lines[0][len(MISMATCH_REQUEST):])
        return int(request["seed"]), float(request["vt_sigma_fin"]), dict(request["roots"])
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError("garbled mismatch request %r: %s" % (lines[0], error))


def standard_normal(seed, key):
    """A standard normal drawn from SEED and KEY alone: sha256 to two uniforms, then Box-Muller."""
    digest = hashlib.sha256(("%d/%s" % (seed, key)).encode()).digest()
    first = (int.from_bytes(digest[:8], "big") + 0.5) / 2.0 ** 64
    second = (int.from_bytes(digest[8:16], "big") + 0.5) / 2.0 ** 64
    return math.sqrt(-2.0 * math.log(first)) * math.cos(2.0 * math.pi * second)


def mismatch_key(path, roots):
    """Key of the device at instance PATH: its die root and the path below the longest
    matching prefix (rx/xdelay.npair_p[63] for xrx.xdelay.npair_p[63] under xrx.), or None
    outside every root."""
    path = path.lower()
    found = [prefix for prefix in roots if path.startswith(prefix.lower())]
    if not found:
        return None
    prefix = max(found, key=len)
    return "%s/%s" % (roots[prefix], path[len(prefix):])


def listing_deck(deck):
    """DECK with its control block replaced by an expanded listing, mismatch_vt at its sigma."""
    if deck.count(MISMATCH_OFF) != 1:
        raise BenchError("the deck holds %d mismatch switches, expected one" % deck.count(MISMATCH_OFF))
    match = re.search(r"^\.control\s*$.*?^\.endc\s*$", deck, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("a mismatch draw needs a .control block")
    # quit, because batch ngspice exits 1 after a control block that runs no analysis
    control = "\n".join([".control", 'echo "%s"' % LISTING_BEGIN, "listing e",
                         'echo "%s"' % LISTING_END, "quit", ".endc"])
    deck = deck[:match.start()] + control + deck[match.end():]
    return deck.replace(MISMATCH_OFF, MISMATCH_ON)


def listed_devices(log_text):
    """(name, nfin, sigma) of every FinFET carrying delvtrand in an expanded listing.

    The listing deck sets delvtrand to the device's own sigma, so that a cell whose
    mismatch_vt argument disagrees with its nfin can be caught.
    """
    lines = [line.strip() for line in log_text.splitlines()]
    if lines.count(LISTING_BEGIN) != 1 or lines.count(LISTING_END) != 1:
        raise BenchError("the device listing is missing or cut")
    begin, end = lines.index(LISTING_BEGIN), lines.index(LISTING_END)
    if end < begin:
        raise BenchError("the device listing is garbled")
    check_log("\n".join(lines[:begin] + lines[end + 1:]), "device listing")

    devices = []
    for line in lines[begin + 1:end]:
        match = LISTED_DEVICE.match(line)
        if not match or "delvtrand" not in match.group(2).lower():
            continue
        values = {}
        for param in ("nfin", "delvtrand"):
            found = re.findall(r"\b%s\s*=\s*(\S+)" % param, match.group(2), re.IGNORECASE)
            try:
                values[param] = float(found[0]) if len(found) == 1 else None
            except ValueError:
                values[param] = None
            if values[param] is None or not math.isfinite(values[param]):
                raise BenchError("garbled device line %r" % line.strip())
        if not values["nfin"] >= 1:
            raise BenchError("device %s has nfin %g" % (match.group(1), values["nfin"]))
        devices.append((match.group(1).lower(), values["nfin"], values["delvtrand"]))
    if not devices:
        raise BenchError("no device carries delvtrand in the listing")
    names = [name for name, _, _ in devices]
    if len(set(names)) != len(names):
        raise BenchError("a device is listed twice")
    return devices


def instance_path(name):
    """Instance path of a listed device: n.xrx.xdelay.n1 is xrx.xdelay.n1, a top-level n1 is n1."""
    return name[2:] if name.startswith("n.") else name


def mismatch_alters(devices, seed, vt_sigma_fin, roots):
    """One alter line for every listed device under ROOTS, offset sigma/sqrt(nfin) times its draw."""
    lines = []
    for name, nfin, listed in devices:
        sigma = vt_sigma_fin / math.sqrt(nfin)
        if not abs(listed - sigma) <= 1e-6 * sigma:
            raise BenchError("%s lists sigma %g, vt_sigma_fin %g over the root of %g fins is %g"
                             % (name, listed, vt_sigma_fin, nfin, sigma))
        key = mismatch_key(instance_path(name), roots)
        # alter @name[delvtrand] fails on names with brackets (npair_p[63]), this form does not
        if key is not None:
            lines.append("alter %s delvtrand = %.6e" % (name, sigma * standard_normal(seed, key)))
    if not lines:
        raise BenchError("no device with delvtrand below the die roots %s" % ", ".join(sorted(roots)))
    return lines


def with_mismatch(deck, folder, name, timeout_min=60):
    """DECK with its mismatch draw written as alter lines at the head of its control block.

    A pre-pass of ngspice on the same deck lists every device with its whole path.
    """
    request = read_request(deck)
    if request is None:
        return deck
    seed, vt_sigma_fin, roots = request
    listing = ngspice(listing_deck(deck), folder, name + "_devices", timeout_min)
    alters = mismatch_alters(listed_devices(listing), seed, vt_sigma_fin, roots)
    match = re.search(r"^\.control\s*$", deck, re.MULTILINE | re.IGNORECASE)
    return deck[:match.end()] + "\n" + "\n".join(alters) + deck[match.end():]


def ngspice(deck, folder, name, timeout_min=60):
    folder = Path(folder)
    write_spiceinit(folder)
    sp = folder / (name + ".sp")
    sp.write_text(deck)
    log = folder / (name + ".log")
    code, seconds = timed(["ngspice", "-b", sp.name], folder, log, str(folder / name),
                          timeout_s=timeout_min * 60)
    cpu_ledger.append((name, seconds))
    text = log.read_text()
    if code != 0:
        raise BenchError("%s: ngspice exit %d, see %s" % (name, code, log))
    return text


def run(deck, folder, name, timeout_min=60):
    """Write DECK as NAME.sp in FOLDER, with its mismatch draw, run ngspice in batch, return the log."""
    deck = with_mismatch(deck, folder, name, timeout_min)
    log = ngspice(deck, folder, name, timeout_min)
    check_log(log, name)
    return log


def read_wrdata(path, names, rows=None, stop=None):
    """Read an ngspice 'wrdata' file written with 'set wr_singlescale'.

    Returns a dict of numpy arrays keyed by 'scale' and NAMES. ROWS, when given, is
    the exact number of rows expected (an ac sweep), and STOP the last scale value a
    transient must reach. An aborted run leaves a short file, sometimes with a cut row.
    """
    path = Path(path)
    if not path.exists():
        raise BenchError("no data file %s" % path)
    if path.stat().st_size == 0:
        raise BenchError("%s is empty" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError("%s is cut or garbled: %s" % (path, error))
    if data.shape[1] != len(names) + 1:
        raise BenchError("%s: %d columns, expected %d" % (path, data.shape[1], len(names) + 1))
    if rows is not None and data.shape[0] != rows:
        raise BenchError("%s: %d rows, expected %d" % (path, data.shape[0], rows))
    if stop is not None and not data[-1, 0] >= stop * (1 - 1e-9):
        raise BenchError("%s ends at %g, before %g" % (path, data[-1, 0], stop))
    out = {"scale": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, i + 1]
    return out


def measures(log_text):
    """Values of '.meas' and 'print' lines of the form 'name = number'."""
    found = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return found
