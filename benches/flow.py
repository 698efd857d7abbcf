"""Flow bench: sastune_logic through the stock ORFS flow for asap7, its violations, slacks and cost."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flowreports  # noqa: E402
import spicerun  # noqa: E402
from flowreports import ReportError  # noqa: E402
from measure import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "benches" / "flow_sta.tcl"

# the code register that the logic's code ports load, as the SDC's code timing assumes
LEAF = "tx_code_reg"

# Each corner is timed alone on the Liberty list that the flow repaired it with: slow is
# the kit's SS views (0.63 V, 100 C), fast its FF views (0.77 V, 25 C).
CORNER_LISTS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

STAGE_LOGS = [
    ("synth", "1_*.log"), ("floorplan", "2_*.log"), ("place", "3_*.log"), ("cts", "4_*.log"),
    ("grt", "5_1_*.log"), ("route", "5_[23]_*.log"), ("finish", "6_*.log"),
]


def results(name):
    return flowreports.folder(WORK, "results") / name


def reports(name):
    return flowreports.folder(WORK, "reports") / name


def logs(name):
    return flowreports.folder(WORK, "logs") / name


def routing_violations():
    """Global routing overflow, detailed routing violations and antenna violations."""
    overflow = flowreports.grt_overflow(flowreports.read(flowreports.grt_log(WORK)))
    route_log = flowreports.read(logs("5_2_route.log"))
    listed = flowreports.drc_count(flowreports.read(reports("5_route_drc.rpt")))
    counted = flowreports.drt_violations(route_log)
    if listed != counted:
        raise ReportError("the DRC report lists %d violations and the router counted %d"
                          % (listed, counted))
    flowreports.read(reports("drt_antennas.log"))
    antenna = flowreports.antenna_violations(route_log)
    return overflow, counted, antenna


def corner_libs(corner):
    name = CORNER_LISTS[corner]
    result = subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"],
                             "DESIGN_CONFIG=%s" % (ROOT / "flow" / "config.mk"),
                             "WORK_HOME=%s" % WORK, "print-%s" % name],
                            capture_output=True, text=True)
    match = re.search(r"^%s: (.+)$" % name, result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise ReportError("the flow's %s could not be read" % name)
    return [Path(path) for path in match.group(1).split()]


def corner_timing(corner, folder):
    libs = corner_libs(corner)
    missing = [str(path) for path in libs if not path.is_file()]
    if missing:
        raise ReportError("Liberty views missing: %s" % ", ".join(missing))
    env = dict(os.environ, FLOW_ODB=str(results("6_final.odb")),
               FLOW_SPEF=str(results("6_final.spef")), FLOW_SDC=str(SDC),
               FLOW_LIBS=" ".join(str(path) for path in libs))
    for name in ("6_final.odb", "6_final.spef"):
        if not results(name).is_file():
            raise ReportError("%s is missing" % results(name))
    log = folder / ("sta_%s.log" % corner)
    with open(log, "w") as out:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(STA)],
                                stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise ReportError("the %s STA session failed, see %s" % (corner, log))
    cells = re.findall(r"^cells = (\d+)$", text, re.MULTILINE)
    if len(cells) != 1:
        raise ReportError("the %s STA session printed no cell count" % corner)
    return (flowreports.worst_slack(text, "setup"), flowreports.worst_slack(text, "hold"),
            int(cells[0]))


def stage_costs():
    costs = []
    for stage, pattern in STAGE_LOGS:
        files = sorted(flowreports.folder(WORK, "logs").glob(pattern))
        if not files:
            continue
        wall = cpu = peak = 0.0
        for path in files:
            try:
                step = flowreports.step_cost(path.read_text(errors="replace"))
            except ReportError:
                continue
            wall, cpu, peak = wall + step[0], cpu + step[1], max(peak, step[2])
        costs.append((stage, wall, cpu, peak))
    return costs


def run_folder(arguments):
    """The STA folder: signoff's run folder, or the one named on the command line by make."""
    if os.environ.get("SIGNOFF_DIR"):
        netlist = spicerun.corner()["netlist"]
        if not re.search(r"^\.subckt\s+%s\b" % LEAF, netlist.read_text(), re.MULTILINE | re.IGNORECASE):
            raise ReportError("the netlist holds no %s" % LEAF)
        return Path(os.environ["SIGNOFF_DIR"])
    if len(arguments) != 1:
        raise ReportError("outside signoff, give the folder for the timing runs")
    folder = Path(arguments[0])
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main():
    folder = run_folder(sys.argv[1:])
    cores = int(os.environ.get("FLOW_CORES", "4"))

    start = time.monotonic()
    status = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), "--cores", str(cores)]).returncode
    wall = time.monotonic() - start
    if status != 0:
        raise ReportError("the flow exited with %d" % status)

    record = flowreports.read(WORK / "record.json")
    stopped = re.search(r'"stopped": "global routing overflow (\d+)"', record)
    if stopped:
        overflow = flowreports.grt_overflow(flowreports.read(flowreports.grt_log(WORK)))
        if overflow != int(stopped.group(1)):
            raise ReportError("the flow's record and the congestion report disagree")
        print("# stopped after global routing: overflow %d, no detailed routing or timing" % overflow)
        print("violations = %d" % overflow)
    else:
        overflow, drc, antenna = routing_violations()
        print("# global routing overflow %d, detailed routing violations %d, antenna net violations %d"
              % (overflow, drc, antenna))
        print("violations = %d" % (overflow + drc + antenna))
        counts = set()
        for corner in ("slow", "fast"):
            setup, hold, cells = corner_timing(corner, folder)
            counts.add(cells)
            print("setup_slack_%s_ps = %.2f" % (corner, setup))
            print("hold_slack_%s_ps = %.2f" % (corner, hold))
        if len(counts) != 1:
            raise ReportError("the two STA sessions counted different cells: %s" % sorted(counts))
        print("cells = %d" % counts.pop())

    for stage, stage_wall, cpu, peak in stage_costs():
        print("# %s: %.0f s wall, %.0f CPU s, %.2f GB peak" % (stage, stage_wall, cpu, peak))
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("wall_s = %.0f" % wall)
    print("cpu_s = %.0f" % spicerun.cpu_seconds())
    print("peak_memory_gb = %.2f" % (max(own.ru_maxrss, children.ru_maxrss) / 1024 ** 2))


if __name__ == "__main__":
    try:
        main()
    except (ReportError, BenchError) as err:
        print("flow: %s" % err, file=sys.stderr)
        sys.exit(1)
