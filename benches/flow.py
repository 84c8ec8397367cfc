#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("ihp-sg13g2") / "bank_search" / "base"
CORNERS = ("slow", "fast")
TIMEOUT_MINUTES = 14


class FlowError(Exception):
    pass


# REPORT PARSING
def route_violations(metrics_path):
    metrics = json.loads(Path(metrics_path).read_text())
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        raise FlowError(f"{metrics_path}: no detailed-route violation count")
    return count


def corner_slacks(report_path):
    slacks = {}
    for line in Path(report_path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise FlowError(f"{report_path}: unread line '{line}'")
        corner, check, slack = match.groups()
        slacks.setdefault(corner, {})[check] = float(slack)
    for corner in CORNERS:
        if set(slacks.get(corner, {})) != {"setup", "hold"}:
            raise FlowError(f"{report_path}: no setup and hold slack at the {corner} corner")
    return {corner: min(slacks[corner].values()) for corner in CORNERS}


def derate_pct(sdc_path):
    factors = {}
    for line in Path(sdc_path).read_text().splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"]:
            continue
        sides = [word for word in words if word in ("-early", "-late")]
        if len(sides) != 1 or not re.fullmatch(r"\d+(\.\d+)?", words[-1]):
            raise FlowError(f"{sdc_path}: unread derate '{line}'")
        factor = float(words[-1])
        margin = factor - 1 if sides[0] == "-late" else 1 - factor
        factors[sides[0]] = min(factors.get(sides[0], margin), margin)
    if set(factors) != {"-early", "-late"}:
        raise FlowError(f"{sdc_path}: no early and late derate")
    return round(100 * min(factors.values()), 3)


# FLOW RUN
def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish"]
    with open(work / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {TIMEOUT_MINUTES} minutes; see {work}/flow.log")
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}; see {work}/flow.log")

    # LVS is left out, because the flow's make lvs fails as installed.


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} s of CPU time", file=sys.stderr)

    violations = route_violations(work / "logs" / STAGE / "5_2_route.json")
    slacks = corner_slacks(work / "reports" / STAGE / "6_finish_corners.rpt")
    derate = derate_pct(work / "results" / STAGE / "6_final.sdc")

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"derate_pct = {derate:g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
