"""Logic bench: sastune_logic's self-checking cases around the lane model, and its reset test."""

import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelrun  # noqa: E402
import spicerun  # noqa: E402
from measure import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
LEGS = ROOT / "tests" / "cases" / "model_legs.params"
CLOCK_STOP = ROOT / "tests" / "cases" / "model_clock_stop.params"
MONITOR_OFFSET = ROOT / "tests" / "cases" / "model_monitor_offset.params"
MONITOR_SCALING = ROOT / "tests" / "cases" / "model_monitor_scaling.params"

# The calibration and clock stop cases run on legs that put the codes away from the reset
# value of 32, so that a termination left at its reset value shows.
CASES = [
    ("calibration", LEGS),
    ("stuck_comparator", NOMINAL),
    ("tracking_timeout", NOMINAL),
    ("split_eye", NOMINAL),
    ("slip", NOMINAL),
    ("lone_one", NOMINAL),
    ("stuck_lane", NOMINAL),
    ("update", NOMINAL),
    ("zero_payload", NOMINAL),
    ("known_edges", NOMINAL),
    ("drift", NOMINAL),
    ("clock_stop", CLOCK_STOP),
    ("monitor_offset", MONITOR_OFFSET),
    ("monitor_clipped", MONITOR_OFFSET),
    ("monitor_scaling", MONITOR_SCALING),
    ("tracking_stop", CLOCK_STOP),
    ("train_after_fail", CLOCK_STOP),
    ("request_at_stop", CLOCK_STOP),
]

# figures of the cases printed for signoff as well as in the log
PRINTED = ["cal_word_clocks"]

# Cases that miss and stay in as listed misses, by name with the reason. They count in
# failures, and every other case is held to no failure on its own figure.
LISTED_MISSES = {}

# the netlist leaf that the logic drives: the driver's code register
LEAF = "tx_code_reg"

MISS = re.compile(r"^miss:\s*(.*)$")


def case_verdict(text, returncode):
    """Reason a case run failed, or None when it passed, and its figures.

    A run passes only when it exited cleanly, printed case_finished = 1 and case_misses = 0,
    and printed no miss line. A crash, a fatal error, an unreadable line or a missing end
    fails.
    """
    misses = []
    lines = []
    for line in text.splitlines():
        line = line.strip()
        match = MISS.match(line)
        if match:
            misses.append(match.group(1) or "unnamed miss")
        elif modelrun.FAILED.search(line):
            return "crashed: %s" % line, {}
        else:
            lines.append(line)
    try:
        figures = modelrun.parse("\n".join(lines), ["case_finished", "case_misses"])
    except BenchError as error:
        if returncode != 0:
            return "exited with %d" % returncode, {}
        return "did not finish: %s" % error, {}
    if returncode != 0:
        return "exited with %d" % returncode, figures
    if figures["case_finished"] != 1:
        return "did not finish", figures
    if figures["case_misses"] != len(misses):
        return "counted %d misses and printed %d" % (figures["case_misses"], len(misses)), figures
    if misses:
        return "; ".join(misses), figures
    return None, figures


def run_case(binary, name, params, folder):
    result = subprocess.run([str(binary), "+params=%s" % params, "+case=%s" % name],
                            cwd=folder, capture_output=True, text=True)
    (folder / ("%s.out" % name)).write_text(result.stdout + result.stderr)
    return case_verdict(result.stdout + result.stderr, result.returncode)


def reset_test(folder):
    """Icarus reset test of the RTL; returns reset_unknowns."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    rtl = [path for path in rtl if path.name.endswith("_pkg.sv")] + \
          [path for path in rtl if not path.name.endswith("_pkg.sv")]
    vvp = folder / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "reset_tb"] + \
              [str(path) for path in rtl] + [str(ROOT / "tb" / "reset_tb.sv")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "reset_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("Icarus could not build the reset test: %s"
                         % (result.stdout + result.stderr).strip().splitlines()[-1:])
    result = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
    (folder / "reset.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("the reset test exited with %d" % result.returncode)
    figures = {}
    for line in result.stdout.splitlines():
        match = modelrun.FIGURE.match(line.strip())
        if match and match.group(1) == "reset_unknowns":
            figures["reset_unknowns"] = int(match.group(4))
    if "reset_unknowns" not in figures:
        raise BenchError("the reset test printed no reset_unknowns")
    return figures["reset_unknowns"]


def main():
    cor = spicerun.corner()
    if not re.search(r"^\.subckt\s+%s\b" % LEAF, cor["netlist"].read_text(), re.MULTILINE | re.IGNORECASE):
        raise BenchError("the netlist holds no %s" % LEAF)
    folder = cor["dir"] / "logic"
    folder.mkdir(parents=True, exist_ok=True)

    binary = modelrun.build(folder / "build", "logic_tb", root=ROOT, jobs=1)

    unknown = sorted(set(LISTED_MISSES) - {name for name, _ in CASES})
    if unknown:
        raise BenchError("listed misses that are not cases: %s" % ", ".join(unknown))

    failures = 0
    unlisted = 0
    unfinished = []
    for name, params in CASES:
        reason, figures = run_case(binary, name, params, folder)
        print("case %s: %s" % (name, "pass" if reason is None else "MISS %s" % reason))
        for figure, value in figures.items():
            if figure not in ("case_finished", "case_misses"):
                text = "%g" % value if not isinstance(value, list) else str(value)
                if figure in PRINTED:
                    print("%s = %s" % (figure, text))
                else:
                    print("# %s: %s = %s" % (name, figure, text))
        if reason is not None:
            failures += 1
            unlisted += name not in LISTED_MISSES
            if "case_finished" not in figures:
                unfinished.append(name)
    print("failures = %d" % failures)
    print("unlisted_failures = %d" % unlisted)
    print("# listed misses: %s" % ("; ".join("%s (%s)" % item for item in LISTED_MISSES.items())
                                   or "none"))
    print("cases = %d" % len(CASES))
    print("reset_unknowns = %d" % reset_test(folder))

    own = resource.getrusage(resource.RUSAGE_SELF)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_s = %.1f" % (own.ru_utime + own.ru_stime + usage.ru_utime + usage.ru_stime))
    if unfinished:
        raise BenchError("cases that did not run to their end: %s" % ", ".join(unfinished))


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print("logic: %s" % err, file=sys.stderr)
        sys.exit(1)
