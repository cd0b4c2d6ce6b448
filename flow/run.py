#!/usr/bin/env python3
"""Stock OpenROAD flow of cal_sar, with its slacks and routing violations."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "cal_sar" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(Exception):
    pass


def read_corner_slack(path):
    """{(corner, check): slack in ns} from the report that corner_slack.tcl writes."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from None
    slack = {}
    for line in filter(str.strip, lines):
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise FlowError(f"{path}: unexpected line '{line}'")
        try:
            value = float(words[2])
        except ValueError:
            raise FlowError(f"{path}: no number in '{line}'") from None
        # OpenSTA gives about 1e30 where a corner has no path of that check.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}: no timed path in '{line}'")
        key = (words[0], words[1])
        if key in slack:
            raise FlowError(f"{path}: {words[0]} {words[1]} given twice")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)} slack")
    return slack


def read_route_violations(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{path}: detailedroute__route__drc_errors is missing or not a count")
    return value


def read_results(work):
    """Worst setup and hold slack over both corners, and the final route's violations."""
    slack = read_corner_slack(work / "reports" / STAGE / "6_corner_slack.rpt")
    violations = read_route_violations(work / "logs" / STAGE / "5_2_route.json")
    setup = min(slack[corner, "setup"] for corner in CORNERS)
    hold = min(slack[corner, "hold"] for corner in CORNERS)
    return setup, hold, violations


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to OpenROAD-flow-scripts")

    # Start from an empty work folder so that no result of an earlier run is read
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Run every stage from synthesis to the final report
    log = work / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    print(f"flow: running the stock flow in {work}, log in {log}", flush=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"make exited with {done.returncode} after {seconds:.0f} s; last lines of {log}:\n  "
                        + "\n  ".join(tail))
    print(f"flow: finished in {seconds:.0f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", type=Path, metavar="WORK",
                        help="only read the results of a flow run whose work folder is WORK")
    args = parser.parse_args(argv)

    try:
        if args.read is None:
            run_flow(WORK)
        setup, hold, violations = read_results(args.read or WORK)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
