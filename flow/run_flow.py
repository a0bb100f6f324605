#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py    stock OpenROAD flow of the test sequencer
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
BUILD    = ROOT / "build"
PLATFORM = "ihp-sg13g2"
DESIGN   = "lna_sequencer"
CORNERS  = ("slow", "fast")

NUMBER       = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
AGREEMENT_NS = 0.001    # per-corner report against the flow's own metric
NO_PATH_NS   = 1e6      # OpenSTA gives about 1e30 where no path is timed


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- report parsing
def corner_slacks(text):
    slacks, corner = {}, None
    for line in map(str.strip, text.splitlines()):
        if header := re.fullmatch(r"finish report_worst_slack corner (\S+)", line):
            corner = header[1]
            if corner in slacks:
                raise FlowError(f"corner {corner} is reported twice")
            slacks[corner] = {}
        elif line.startswith("worst slack"):
            value = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line)
            if not value or corner is None:
                raise FlowError(f"unreadable slack line '{line}'")
            if value[1] in slacks[corner]:
                raise FlowError(f"{value[1]} slack of corner {corner} is reported twice")
            slacks[corner][value[1]] = float(value[2])
    return slacks


def worst_slack(slacks, side, corners=CORNERS):
    values = []
    for corner in corners:
        value = slacks.get(corner, {}).get(side)
        if value is None:
            raise FlowError(f"no {side} slack for corner {corner}")
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"no timed {side} path at corner {corner}")
        values.append(value)
    return min(values)


def metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} is missing or not a number")
    return value


def drc_violations(text):
    entries = len(re.findall(r"(?m)^violation type:", text))
    boxes = len(re.findall(rf"(?m)^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+", text))
    if entries != boxes or (text.strip() and not entries):
        raise FlowError(f"the DRC report lists {entries} violations with {boxes} boxes")
    return entries


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    slacks = corner_slacks(read_text(reports / "6_finish_corners.rpt"))
    finish = read_metrics(logs / "6_report.json")
    route = read_metrics(logs / "5_2_route.json")

    found = {
        "setup_slack_ns": worst_slack(slacks, "max"),
        "hold_slack_ns": worst_slack(slacks, "min"),
        "drc_violations": drc_violations(read_text(reports / "5_route_drc.rpt")),
    }

    # cross-checks against the flow's own totals
    for name, key in (("setup_slack_ns", "finish__timing__setup__ws"), ("hold_slack_ns", "finish__timing__hold__ws")):
        if abs(found[name] - metric(finish, key)) > AGREEMENT_NS:
            raise FlowError(f"{name} {found[name]:.4f} differs from {key} {metric(finish, key):.4f}")
    counted = metric(route, "detailedroute__route__drc_errors")
    if counted != found["drc_violations"]:
        raise FlowError(f"the DRC report lists {found['drc_violations']} violations, the router counted {counted:g}")
    return found


# ---------------------------------------------------------------- flow run
def work_folder(given, flow_home):
    work = Path(given).resolve() if given else Path(tempfile.mkdtemp(prefix="lna_sequencer_orfs_"))
    # A run folder inside the project must lie under build/, which git ignores.
    for guarded in (ROOT, flow_home.resolve(), Path("/opt")):
        if work == guarded or (guarded in work.parents and BUILD not in work.parents):
            raise FlowError(f"the run folder {work} lies inside {guarded}")
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    return work


def run_flow(work, flow_home, targets=("finish",)):
    # Variables that the project's make passes down would reach the flow's
    # own make too, so they are dropped.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment |= {"OMP_NUM_THREADS": "1", "PYTHONDONTWRITEBYTECODE": "1"}
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1", *targets]

    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=environment, check=False)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run_flow: ORFS took {time.monotonic() - start:.0f} s wall and "
          f"{children.ru_utime + children.ru_stime:.0f} s CPU in {work}", file=sys.stderr)
    if done.returncode:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow stopped with exit code {done.returncode}:\n" + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser(description="Runs ORFS on the sequencer and prints its slacks and route violations.")
    parser.add_argument("--work", help="run folder under build/ or outside the project (default: a new temporary folder)")
    parser.add_argument("--keep", action="store_true", help="keep the temporary run folder after a clean run")
    parser.add_argument("--abstract", action="store_true", help="also write the block's abstract LEF and timing models")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run in --work")
    options = parser.parse_args()

    try:
        if options.reports_only:
            if not options.work:
                raise FlowError("--reports-only needs --work")
            work = Path(options.work).resolve()
        else:
            if not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"):
                raise FlowError("FLOW_HOME and PDK_ROOT must be set")
            flow_home = Path(os.environ["FLOW_HOME"])
            work = work_folder(options.work, flow_home)
            run_flow(work, flow_home, ("finish", "generate_abstract") if options.abstract else ("finish",))
        found = figures(work)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"drc_violations = {found['drc_violations']}")
    if not (options.work or options.keep or options.reports_only):
        shutil.rmtree(work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
