"""The RTL calibration sequencer, stepped by comparator decisions that a caller supplies."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sastune_pkg.sv", "rtl/sync2.sv", "rtl/cal_sequencer.sv", "tb/cal_step_tb.sv"]
TOP = "cal_step_tb"
CODE_TOP = 63

# The reset search asks 12 trials. Anything past this is a sequencer that does not finish.
MAX_TRIALS = 64

RESULT = ["pu_code", "pd_code", "found_pu", "found_pd", "cal_fail", "cal_word_clocks", "decisions_used"]
LINE = re.compile(r"^([a-z_]+) = (.*)$")


def build(folder):
    """Compile the step testbench from the repository's sources into FOLDER; returns the binary."""
    folder = Path(folder)
    objects = folder / "obj"
    if objects.exists():
        shutil.rmtree(objects)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "--build-jobs", "1", "--Mdir", str(objects),
               "--top-module", TOP, "-o", TOP] + [str(ROOT / source) for source in SOURCES]
    try:
        proc = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("verilator is not on PATH")
    (folder / "build.log").write_text(proc.stdout + proc.stderr)
    binary = objects / TOP
    if proc.returncode != 0 or not binary.exists():
        raise BenchError("verilator build of %s failed (exit %d), see %s"
                         % (TOP, proc.returncode, folder / "build.log"))
    return binary


def _integer(name, text, low, high):
    try:
        value = int(text)
    except ValueError:
        raise BenchError("%s = %r is not an integer" % (name, text))
    if not low <= value <= high:
        raise BenchError("%s = %d is outside %d to %d" % (name, value, low, high))
    return value


def read_output(text):
    """('trial', (rep_dir, rep_pu, rep_pd)) when the sequencer asks for a decision, else
    ('result', {name: value}) once it has loaded its codes."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError("%s printed twice" % name)
        figures[name] = value.strip()

    if "trial" in figures:
        if len(figures) != 1:
            raise BenchError("a trial printed with %s" % ", ".join(sorted(set(figures) - {"trial"})))
        words = figures["trial"].split()
        if len(words) != 3:
            raise BenchError("trial = %r is not 'dir pu pd'" % figures["trial"])
        return "trial", (_integer("rep_dir", words[0], 0, 1), _integer("rep_pu", words[1], 0, CODE_TOP),
                         _integer("rep_pd", words[2], 0, CODE_TOP))

    missing = [name for name in RESULT if name not in figures]
    if missing:
        raise BenchError("step testbench printed neither a trial nor %s" % ", ".join(missing))
    limits = {"cal_fail": 1, "cal_word_clocks": 1 << 31, "decisions_used": MAX_TRIALS}
    return "result", {name: _integer(name, figures[name], 0, limits.get(name, CODE_TOP)) for name in RESULT}


def simulate(binary, decisions, folder):
    """One run of the step testbench from reset with DECISIONS so far; returns its output."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / "decisions.txt"
    path.write_text("".join("%d\n" % decision for decision in decisions))
    try:
        proc = subprocess.run([str(binary), "+decisions=%s" % path], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("step testbench %s is missing" % binary)
    if proc.returncode != 0:
        raise BenchError("step testbench exit %d: %s" % (proc.returncode, (proc.stdout + proc.stderr).strip()[-400:]))
    return proc.stdout


def search(decide, binary, folder, max_trials=MAX_TRIALS):
    """Run the sequencer, answering each trial with decide(rep_dir, rep_pu, rep_pd), until it loads.

    Returns the printed result with 'trials', a list of ((rep_dir, rep_pu, rep_pd), decision).
    """
    trials = []
    decisions = []
    while True:
        kind, value = read_output(simulate(binary, decisions, folder))
        if kind == "result":
            if value["decisions_used"] != len(decisions):
                raise BenchError("sequencer loaded after %d of %d decisions"
                                 % (value["decisions_used"], len(decisions)))
            value["trials"] = list(zip(trials, decisions))
            return value
        if len(trials) == max_trials:
            raise BenchError("sequencer still asking after %d trials" % max_trials)
        if trials and trials[-1] == value:
            raise BenchError("sequencer asked for trial %s twice in a row" % (value,))
        decision = decide(*value)
        if decision not in (0, 1):
            raise BenchError("decision %r for trial %s is not 0 or 1" % (decision, value))
        trials.append(value)
        decisions.append(decision)
