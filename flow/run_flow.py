#!/usr/bin/env python3
"""Run ledtrip_ctrl through the kit's stock OpenROAD flow and print its slack and routing figures."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "ihp-sg13g2/ledtrip_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(Exception):
    pass


def read_corner_slack(text):
    """Worst slack per corner and check, in ns, from the report that flow/corner_slack.tcl writes."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if not match or match.group(1) not in CORNERS or match.group(2) not in CHECKS:
            raise FlowError(f"unparsed slack line: {line!r}")
        key = (match.group(1), match.group(2))
        if key in slack:
            raise FlowError(f"slack of {key[0]} {key[1]} given twice")
        slack[key] = float(match.group(3))
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return slack


def check_worst(slack, metrics):
    """The flow's own worst setup and hold slack must be the smaller of the two corners'."""
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise FlowError(f"flow metrics have no {key}")
        worst = min(slack[(corner, check)] for corner in CORNERS)
        if abs(metrics[key] - worst) > 0.001:
            raise FlowError(f"{check} slack {worst:.4f} ns by corner against {metrics[key]:.4f} ns in the metrics")


def read_route_violations(log):
    """Violations left after the detailed router's last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    if not counts:
        raise FlowError("router log gives no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.$", log, re.MULTILINE):
        raise FlowError("router log does not reach the end of detailed routing")
    return int(counts[-1])


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text()


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={work}", f"LEDTRIP_ROOT={ROOT}", "NUM_CORES=1"]
    started = time.monotonic()
    with open(work / "flow.log", "w") as log:
        finished = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    if finished.returncode != 0:
        raise FlowError(f"flow failed ({finished.returncode}), see {work / 'flow.log'}")
    return seconds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=str(ROOT / "build/flow"), help="the flow's WORK_HOME")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()
    work = Path(args.work).resolve()

    try:
        if not args.reports_only:
            seconds = run_flow(work)
            print(f"flow run time: {seconds:.0f} s")
        slack = read_corner_slack(read_text(work / "reports" / DESIGN / "6_corner_slack.rpt"))
        metrics = json.loads(read_text(work / "logs" / DESIGN / "6_report.json"))
        check_worst(slack, metrics)
        violations = read_route_violations(read_text(work / "logs" / DESIGN / "5_2_route.log"))
    except (FlowError, json.JSONDecodeError) as error:
        sys.exit(f"flow: {error}")

    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slack[(corner, check)]:.4f}")
    print(f"drc_violations = {violations}")


if __name__ == "__main__":
    main()
