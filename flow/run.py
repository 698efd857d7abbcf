#!/usr/bin/env python3
"""Run the stock ORFS flow for asap7 on sastune_logic, from the first stage whose inputs changed.

Each stage's results are kept in build/flow with a record of the inputs they were made from.
A global route that ends with overflow stops the flow before detailed routing, with exit 0,
so that the bench can report the overflow; a stage that fails exits non-zero.
"""

import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flowreports  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
RECORD = WORK / "record.json"

# Variables of config.mk that synthesis reads; a change to any other reruns from floorplan.
SYNTH_VARIABLES = {"DESIGN_NAME", "DESIGN_NICKNAME", "PLATFORM", "VERILOG_FILES", "SDC_FILE",
                   "CORNER"}

# ORFS targets of each stage, in order. Past synthesis each do- target runs its step
# whatever the time stamps say, since a copied tree has new ones.
STAGES = [
    ("synth", ["synth"]),
    ("floorplan", ["do-floorplan"]),
    ("place", ["do-place"]),
    ("cts", ["do-cts"]),
    ("grt", ["do-5_1_grt"]),
    ("route", ["do-5_2_route", "do-5_3_fillcell", "do-5_route", "do-5_route.sdc"]),
    ("finish", ["do-finish"]),
    ("gds", ["do-gds"]),
]

CLEAN = {"synth": "clean_synth", "floorplan": "clean_floorplan", "place": "clean_place",
         "cts": "clean_cts", "grt": "clean_route", "finish": "clean_finish"}


def rtl_files():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    return [path for path in files if path.name == "sastune_pkg.sv"] + \
           [path for path in files if path.name != "sastune_pkg.sv"]


def digest(parts):
    hasher = hashlib.sha256()
    for name, data in parts:
        hasher.update(name.encode() + b"\0" + data + b"\0")
    return hasher.hexdigest()


def synth_lines():
    lines = []
    for line in CONFIG.read_text().splitlines():
        match = re.match(r"\s*(?:export\s+)?(\w+)\s*[?:]?=", line)
        if match and (match.group(1) in SYNTH_VARIABLES or match.group(1).startswith(("SYNTH_", "ABC_"))):
            lines.append(line.strip())
    return "\n".join(lines).encode()


def input_digests():
    """Digest of the inputs of synthesis, and of the stages after it."""
    flow_home = os.environ["FLOW_HOME"]
    synth = digest([(path.name, path.read_bytes()) for path in rtl_files()]
                   + [("sdc", SDC.read_bytes()), ("config", synth_lines()),
                      ("flow_home", flow_home.encode())])
    layout = digest([("synth", synth.encode()), ("config", CONFIG.read_bytes()),
                     ("sdc", SDC.read_bytes())]
                    + [(path.name, path.read_bytes()) for path in sorted((ROOT / "flow").glob("*.tcl"))])
    return {"synth": synth, "layout": layout}


def make(targets, cores, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], "DESIGN_CONFIG=%s" % CONFIG,
               "WORK_HOME=%s" % WORK, "NUM_CORES=%d" % cores] + targets
    with open(log, "a") as out:
        out.write("$ %s\n" % " ".join(command))
        out.flush()
        return subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode


def load_record():
    if RECORD.exists():
        return json.loads(RECORD.read_text())
    return {"done": {}}


def save(record):
    RECORD.write_text(json.dumps(record, indent=1))


def stop_on_overflow(record, overflow):
    """Record a stop before detailed routing. Global routing is left undone, so that a run
    with the same inputs routes globally again and stops again instead of routing in detail."""
    record["done"].pop("grt", None)
    record["stopped"] = "global routing overflow %d" % overflow
    save(record)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cores", type=int, default=4)
    args = parser.parse_args()
    if not os.environ.get("FLOW_HOME"):
        sys.exit("run.py: FLOW_HOME is not set")

    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / "make.log"
    digests = input_digests()
    record = load_record()
    record.pop("stopped", None)

    # first stage to run
    start = len(STAGES)
    def wanted(stage):
        return digests["synth" if stage == "synth" else "layout"]

    for index, (stage, _) in enumerate(STAGES):
        if record["done"].get(stage) != wanted(stage):
            start = index
            break
    if start == len(STAGES):
        print("flow: every stage is up to date")
        return 0
    print("flow: running from %s" % STAGES[start][0])

    cleans = [CLEAN[stage] for stage, _ in STAGES[start:] if stage in CLEAN]
    for stage, _ in STAGES[start:]:
        record["done"].pop(stage, None)
    save(record)
    if make(cleans, args.cores, log) != 0:
        print("flow: cleaning failed, see %s" % log, file=sys.stderr)
        return 1

    for stage, targets in STAGES[start:]:
        print("flow: %s" % stage, flush=True)
        if make(targets, args.cores, log) != 0:
            if stage == "grt":
                text = flowreports.read(flowreports.grt_log(WORK))
                try:
                    overflow = flowreports.grt_congestion_error(text)
                except flowreports.ReportError:
                    overflow = 0
                if overflow:
                    stop_on_overflow(record, overflow)
                    print("flow: global routing stopped on congestion with %d overflow" % overflow)
                    return 0
            print("flow: stage %s failed, see %s" % (stage, log), file=sys.stderr)
            return 1
        record["done"][stage] = wanted(stage)
        save(record)

        # A routing overflow is a result, not a failure: stop before detailed routing.
        if stage == "grt":
            overflow = flowreports.grt_overflow(flowreports.read(flowreports.grt_log(WORK)))
            if overflow > 0:
                stop_on_overflow(record, overflow)
                print("flow: global routing left %d overflow, stopped before detailed routing"
                      % overflow)
                return 0
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except flowreports.ReportError as error:
        print("flow: %s" % error, file=sys.stderr)
        sys.exit(1)
