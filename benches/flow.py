#!/usr/bin/env python3
"""flow bench: sar_cal through the stock OpenROAD flow."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "sar_cal.sh"
CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "sar_cal" / "base"
SLACK_HEADER = ["corner", "setup_slack_ns", "hold_slack_ns"]
DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"
CELLS_KEY = "finish__design__instance__count"
DIE_KEY = "finish__design__die__area"
STAGE = re.compile(r"^Running (\S+), stage (\S+)")


class ReportError(Exception):
    """A report or a figure that is missing or can't be read."""


def read_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


def corner_slack(path):
    """Setup and hold slack of each corner, from a corner report of the flow."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != SLACK_HEADER:
        raise ReportError(f"{path}: the header is not '{' '.join(SLACK_HEADER)}'")

    slacks = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise ReportError(f"{path}: unparsed line '{line}'")
        corner = fields[0]
        if corner in slacks:
            raise ReportError(f"{path}: corner {corner} appears twice")
        slacks[corner] = (read_number(fields[1], f"{path} {corner} setup"),
                          read_number(fields[2], f"{path} {corner} hold"))

    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise ReportError(f"{path}: no row for corner {', '.join(missing)}")
    return slacks


def worst_slack(slacks):
    """Worst setup and worst hold slack over the corners."""
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def gating_slack(slacks):
    """Slack of the comparator clock gate at each corner (the worse of its setup and hold), and the worst of them."""
    by_corner = {corner: min(setup, hold) for corner, (setup, hold) in slacks.items()}
    return by_corner, min(by_corner.values())


def read_metrics(path, keys):
    """Named counts from a metrics file that the flow writes at the end of a step."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")

    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ReportError(f"{path}: {key} is missing or not a count")
        values[key] = value
    return values


def route_violations(path):
    """DRC and antenna violations of the routed design."""
    counts = read_metrics(path, (DRC_KEY, ANTENNA_KEY))
    for key, value in counts.items():
        if value != int(value):
            raise ReportError(f"{path}: {key} is not a whole number")
    return int(counts[DRC_KEY]), int(counts[ANTENNA_KEY])


def run_flow(folder):
    """Run the flow script into the folder, keeping its output in flow.log."""
    log_path = folder / "flow.log"
    print(f"flow: running {SCRIPT.relative_to(ROOT)} into {folder}, output in {log_path}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(["bash", str(SCRIPT), str(folder)], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = STAGE.match(line)
            if stage:
                print(f"flow: stage {stage.group(2)} ({stage.group(1)})", flush=True)
        status = process.wait()

    if status != 0:
        print("flow: the flow failed, last lines of its output:", flush=True)
        print("".join(log_path.read_text().splitlines(keepends=True)[-30:]), flush=True)
        raise ReportError(f"the flow script exited with status {status}")


def report(folder):
    """Print the figures of a finished run."""
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN

    slacks = corner_slack(reports / "6_corner_slack.rpt")
    gating = corner_slack(reports / "6_gating_slack.rpt")
    drc, antenna = route_violations(logs / "5_2_route.json")
    design = read_metrics(logs / "6_report.json", (CELLS_KEY, DIE_KEY))

    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"flow: corner {corner}, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    for corner in CORNERS:
        setup, hold = gating[corner]
        print(f"flow: corner {corner}, comparator clock gate setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"flow: {drc} DRC errors after detailed routing, {antenna} nets with antenna violations")
    print(f"flow: {int(design[CELLS_KEY])} cells without fill, die area {design[DIE_KEY]:.0f} um2")

    setup, hold = worst_slack(slacks)
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + antenna}")

    gate, worst = gating_slack(gating)
    for corner in CORNERS:
        print(f"gating_slack_{corner}_ns = {gate[corner]:.4f}")
    print(f"gating_slack_ns = {worst:.4f}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Run sar_cal through the stock flow in $SIGNOFF_DIR and print its figures.")
    parser.add_argument("--read", metavar="FOLDER", type=Path, help="only read the reports of a finished run")
    arguments = parser.parse_args()

    try:
        if arguments.read:
            folder = arguments.read.resolve()
        else:
            if not os.environ.get("SIGNOFF_DIR"):
                raise ReportError("SIGNOFF_DIR is not set")
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            run_flow(folder)
        report(folder)
    except ReportError as error:
        print(f"flow: {error}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
