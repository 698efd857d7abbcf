"""Build and run the lane model's testbenches in Verilator."""

import re
from pathlib import Path

import numpy as np

import spicerun
from measure import BenchError

ROOT = Path(__file__).resolve().parent.parent

# Figures that each run must print
LANE_FIGURES = [
    "cal_word_clocks", "pu_code", "pd_code", "term_pu", "term_pd", "dly_code", "mon_code",
    "train_done", "train_fail", "eye_first", "eye_last", "noise_mv", "jitter_ps",
]
DRIFT_FIGURES = [
    "drift_min_ohm", "drift_max_ohm", "drift_recovery_us", "drift_errors", "drift_bits",
    "phase_margin_ui", "voltage_margin_mv", "checker_errors", "update_changes",
    "update_changes_outside_idle",
]
CHANNEL_FIGURES = ["pu_code", "pd_code", "swing_v", "vlow_v", "vhigh_v", "phase_ui"]
SWEEP_FIGURES = ["worst_skew_s", "worst_eye_height_v"]
WAVEFORM_FIGURES = ["points", "bits", "skew_s"]
INSTANT_FIGURES = ["sample_ck_s", "sample_ckb_s"]

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)(\[(\d+)\])?\s*=\s*(\S+)$")
FAILED = re.compile(r"%Error|%Fatal|\$fatal|Assertion failed", re.IGNORECASE)

# Verilator's own notes at the end of a run
REPORT = re.compile(r"^- (\S+:\d+: Verilog \$finish|S i m u l a t i o n|Verilator:)")


def sources(root=ROOT, top="lane_tb", extra=()):
    """The logic, the model and one testbench top, packages first."""
    root = Path(root)
    files = sorted((root / "rtl").glob("*.sv")) + sorted((root / "model").glob("*.sv"))
    files += [Path(path) for path in extra]
    tb = root / "tb" / ("%s.sv" % top)
    if not tb.exists():
        raise BenchError("no testbench top %s" % tb)
    packages = [path for path in files if path.name.endswith("_pkg.sv")]
    others = [path for path in files if not path.name.endswith("_pkg.sv")]
    return packages + others + [tb]


def build(folder, top, root=ROOT, extra=(), jobs=2, optimise=True):
    """Compile TOP with the logic and the model into FOLDER; returns the binary.

    Every call compiles from the sources, so that a patch applied to a copy of the project
    takes effect. EXTRA adds source files (a stand-in for a missing block). Without
    OPTIMISE the C++ is compiled at -O0, which builds several times faster and suits short
    runs; OPTIMISE True is -O2, and a number sets the level.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = sources(root, top, extra)
    # The model's C++ is compiled as one file. Verilator's split build compiles two
    # precompiled headers and each piece apart, which took 26.6 CPU s for wave_tb at -O0
    # against 18.3 s in one piece.
    command = [
        "verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", top,
        "-CFLAGS", "-O%d" % (2 if optimise is True else int(optimise)), "-j", str(jobs),
        "-MAKEFLAGS", "VM_PARALLEL_BUILDS=0", "--Mdir", str(folder / "obj"), "-o", top,
    ] + [str(path) for path in files]
    log = folder / ("%s.build.log" % top)
    code, _ = spicerun.timed(command, folder, log, str(folder / ("build " + top)))
    binary = folder / "obj" / top
    if code != 0 or not binary.exists():
        errors = [line for line in log.read_text().splitlines() if "%Error" in line]
        raise BenchError("Verilator could not build %s: %s" % (top, "; ".join(errors[:5]) or
                                                                "exit %d" % code))
    return binary


def parse(text, required=()):
    """Figures printed as "name = number" (or "name[i] = number" for a table row).

    Comment lines start with "#". Any other line, a repeated figure or a figure in REQUIRED
    that is missing fails, as does a run that reports an error.
    """
    figures = {}
    tables = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or REPORT.match(line):
            continue
        if FAILED.search(line):
            raise BenchError("run failed: %s" % line)
        match = FIGURE.match(line)
        if not match:
            raise BenchError("unparsed line %d: %r" % (number, line))
        name, _, index, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise BenchError("line %d: %s is not a number" % (number, value)) from None
        if not np.isfinite(value):
            raise BenchError("line %d: %s is %s" % (number, name, value))
        if index is None:
            if name in figures:
                raise BenchError("figure %s printed twice" % name)
            figures[name] = value
        else:
            rows = tables.setdefault(name, {})
            if int(index) in rows:
                raise BenchError("row %s[%s] printed twice" % (name, index))
            rows[int(index)] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError("missing figures: %s" % ", ".join(missing))
    for name, rows in tables.items():
        if sorted(rows) != list(range(len(rows))):
            raise BenchError("table %s has gaps in its rows" % name)
        figures[name] = [rows[i] for i in range(len(rows))]
    return figures


def execute(binary, arguments, folder, name, required):
    """Run a built testbench, keep its output in FOLDER, and parse its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / ("%s.out" % name)
    err = folder / ("%s.err" % name)
    code, seconds = spicerun.timed([str(binary)] + arguments, folder, out, str(folder / name),
                                   errors=err)
    stdout = out.read_text()
    stderr = err.read_text()
    for line in (stdout + stderr).splitlines():
        if FAILED.search(line):
            raise BenchError("%s failed: %s" % (name, line.strip()))
    if code != 0:
        raise BenchError("%s exited with %d" % (name, code))
    figures = parse(stdout, required)
    figures["cpu_s"] = seconds
    return figures


def run_lane(binary, params, folder, words=20000, drift=False, trace=None, train=True, extra=()):
    """Logic and model together: the bring-up run, or with DRIFT the 500 us drift run."""
    arguments = ["+params=%s" % Path(params).resolve(), "+words=%d" % words]
    if train:
        arguments.append("+train")
    if drift:
        arguments.append("+drift")
    if trace is not None:
        arguments.append("+trace=%s" % Path(trace).resolve())
    arguments += list(extra)
    required = LANE_FIGURES + (DRIFT_FIGURES if drift else [])
    return execute(binary, arguments, folder, "drift" if drift else "lane", required)


def sweep_skew(binary, params, folder, setting=None):
    """Peak-distortion eye height against the skew of both aggressors over 1 UI.

    Returns the figures, with "skew_s" and "eye_height_v" as lists of 16 rows. The phase is
    the model's sampling phase at delay SETTING, or the eye's centre without aggressors.
    """
    arguments = ["+params=%s" % Path(params).resolve(), "+sweep"]
    if setting is not None:
        arguments.append("+dly=%d" % setting)
    figures = execute(binary, arguments, folder, "sweep", CHANNEL_FIGURES + SWEEP_FIGURES)
    for name in ("skew_s", "eye_height_v"):
        if len(figures.get(name, [])) != 16:
            raise BenchError("the sweep printed %d rows of %s, not 16"
                             % (len(figures.get(name, [])), name))
    return figures


def sampling_instants(binary, params, folder, setting):
    """The model's own CK and CKB sampling instants at delay SETTING, in s.

    Each is the time of the model's sample against bit 0 (CK) or bit 1 (CKB) in the time
    of the waveforms that waveform() returns, where bit 0 leaves at time 0.
    """
    if not isinstance(setting, int) or not 0 <= setting < 128:
        raise BenchError("delay setting %r is not one of 0 to 127" % (setting,))
    figures = execute(binary, ["+params=%s" % Path(params).resolve(), "+dly=%d" % setting],
                      folder, "instants", CHANNEL_FIGURES + INSTANT_FIGURES)
    return figures["sample_ck_s"], figures["sample_ckb_s"]


def write_pattern(path, victim, aggressors, skew):
    """Pattern file of wave_tb.

    Lines, in any order: "skew_s SECONDS" (aggressors against the victim), one line
    "victim BITS" and two lines "aggressor BITS", each BITS a string of 0 and 1 with the
    first bit first in time, all of one length. Lines starting with "#" are comments.
    """
    streams = [victim] + list(aggressors)
    if len(streams) != 3:
        raise BenchError("a pattern has one victim and two aggressor streams")
    text = []
    for bits in streams:
        bits = np.asarray(bits)
        if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
            raise BenchError("pattern streams must be non-empty bit arrays")
        text.append("".join(str(int(b)) for b in bits))
    if len({len(bits) for bits in text}) != 1:
        raise BenchError("pattern streams differ in length")
    lines = ["skew_s %.6e" % skew, "victim %s" % text[0]]
    lines += ["aggressor %s" % bits for bits in text[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def read_waveform(path, points):
    """Time and voltage columns of a waveform file, which must hold POINTS rows."""
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError("cannot read waveform %s: %s" % (path, error)) from None
    if data.shape != (points, 2):
        raise BenchError("waveform %s has shape %s, expected (%d, 2)" % (path, data.shape, points))
    if not np.isfinite(data).all():
        raise BenchError("waveform %s holds NaN or inf" % path)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError("waveform %s time is not increasing" % path)
    return data[:, 0], data[:, 1]


def waveform(binary, params, folder, victim, aggressors, skew, codes=None):
    """Victim's sampler input at UI/16 for the given bit streams.

    CODES (pu, pd) sets the driver and termination codes; without it the model takes the
    codes nearest 50 Ohm on its own legs. Returns (figures, time, v).
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pattern = folder / "pattern.txt"
    out = folder / "waveform.txt"
    write_pattern(pattern, victim, aggressors, skew)
    if out.exists():
        out.unlink()
    arguments = ["+params=%s" % Path(params).resolve(), "+pattern=%s" % pattern, "+out=%s" % out]
    if codes is not None:
        arguments += ["+pu_code=%d" % codes[0], "+pd_code=%d" % codes[1],
                      "+term_pu=%d" % codes[0], "+term_pd=%d" % codes[1]]
    figures = execute(binary, arguments, folder, "waveform", CHANNEL_FIGURES + WAVEFORM_FIGURES)
    time, v = read_waveform(out, int(figures["points"]))
    return figures, time, v
