"""Readers of the ORFS flow's own reports and logs for the flow bench and flow/run.py."""

import re
from pathlib import Path

PLATFORM = "asap7"
NICKNAME = "sastune"
VARIANT = "base"


class ReportError(Exception):
    pass


def folder(work, kind):
    return Path(work) / kind / PLATFORM / NICKNAME / VARIANT


def grt_log(work):
    return folder(work, "logs") / "5_1_grt.log"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError("%s is missing" % path)
    return path.read_text(errors="replace")


# global routing

def grt_overflow(text):
    """Total overflow from the global router's last "Final congestion report" table.

    The layers' total overflows must add up to the table's Total row.
    """
    start = text.rfind("Final congestion report")
    if start < 0:
        raise ReportError("the global routing log holds no final congestion report")
    lines = text[start:].splitlines()[1:]
    if not lines or "Total Overflow" not in lines[0]:
        raise ReportError("the final congestion report has no header")
    row = re.compile(r"^(\S+)\s+(\d+)\s+(\d+)\s+([\d.]+)%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)\s*$")
    layers = 0
    for line in lines[1:]:
        line = line.strip()
        if not line or set(line) == {"-"}:
            continue
        match = row.match(line)
        if not match:
            raise ReportError("unreadable line in the congestion report: %r" % line)
        if match.group(1) == "Total":
            total = int(match.group(7))
            if total != layers:
                raise ReportError("the layers' overflows add up to %d, the Total row says %d"
                                  % (layers, total))
            return total
        layers += int(match.group(7))
    raise ReportError("the final congestion report has no Total row")


def grt_congestion_error(text):
    """Overflow of a global routing stage that stopped on the router's congestion error.

    The stock script's incremental routes after repair stop with GRT-0116 when congestion is
    left. That is a routing result, not a crash, so it counts only when GRT-0116 is the
    log's one error and the final table shows overflow.
    """
    errors = re.findall(r"^\[ERROR (\S+)\]", text, re.MULTILINE)
    if errors != ["GRT-0116"]:
        raise ReportError("global routing stopped on %s, not on congestion alone"
                          % (", ".join(errors) or "no error"))
    overflow = grt_overflow(text)
    if overflow <= 0:
        raise ReportError("global routing stopped on congestion with no overflow in its table")
    return overflow


# detailed routing

def drc_count(report):
    """Violations listed in the detailed router's DRC report (empty when clean).

    Each violation starts with an unindented "violation type:" line, followed by indented
    lines of detail; any other unindented line is unreadable.
    """
    count = 0
    for line in report.splitlines():
        if not line.strip() or line[0] in " \t":
            continue
        if not line.startswith("violation type:"):
            raise ReportError("unreadable line in the DRC report: %r" % line)
        count += 1
    return count


def drt_violations(log):
    """The detailed router's count of violations after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise ReportError("the detailed routing log holds no violation count")
    if "Complete detail routing" not in log:
        raise ReportError("the detailed routing log does not show the routing complete")
    return int(counts[-1])


def antenna_violations(log):
    """Net violations of the last antenna check in a log."""
    counts = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", log)
    if not counts:
        raise ReportError("the log holds no antenna check")
    return int(counts[-1])


# timing

def worst_slack(text, kind):
    """Worst of the slacks that the bench's STA script prints as 'KIND_slack = VALUE ENDPOINT'.

    The script prints the worst path of each path group.
    """
    values = re.findall(r"^%s_slack = (\S+)(?: .*)?$" % re.escape(kind), text, re.MULTILINE)
    if not values:
        raise ReportError("the STA log holds no %s slack" % kind)
    slacks = []
    for value in values:
        try:
            slack = float(value)
        except ValueError:
            raise ReportError("unreadable %s slack %r" % (kind, value)) from None
        if slack != slack or abs(slack) > 1e6:
            raise ReportError("%s slack %r is no number of ps" % (kind, value))
        slacks.append(slack)
    return min(slacks)


# cost

ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. "
                     r"CPU time: user ([\d.]+) sys ([\d.]+) \(\d+%\)\. Peak memory: (\d+)KB\.")


def step_cost(text):
    """Wall s, CPU s and peak memory (GB) of one ORFS step log."""
    matches = ELAPSED.findall(text)
    if not matches:
        raise ReportError("the step log holds no elapsed time line")
    wall = cpu = peak = 0.0
    for hours, minutes, seconds, user, system, memory in matches:
        wall += int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        cpu += float(user) + float(system)
        peak = max(peak, int(memory) / 1024 ** 2)
    return wall, cpu, peak
