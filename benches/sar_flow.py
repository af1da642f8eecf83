#!/usr/bin/env python3
# ============================================================================
# sar_flow.py    SAR logic through the stock ORFS flow
# ============================================================================
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("sky130hd") / "sar" / "base"
TIMEOUT_S = 30 * 60
CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------- reports
def read_route(text):
    """DRC errors and antenna-violating nets after detailed routing."""
    try:
        metrics = json.loads(text)
        errors = int(metrics["detailedroute__route__drc_errors"])
        antennas = int(metrics["detailedroute__antenna__violating__nets"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics unreadable: {error}") from error
    if errors < 0 or antennas < 0:
        raise FlowError("route metrics negative")
    return errors + antennas


def number(word, what):
    try:
        return float(word)
    except ValueError as error:
        raise FlowError(f"{what} unreadable: {word}") from error


def read_corners(text):
    """Worst setup and hold slack (ns) and total power (uW) of each corner."""
    figures = {}
    corner = None
    section = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("corner", "power"):
            section, corner = words
            continue
        if section == "corner" and len(words) == 2 and words[0] in ("setup_slack_ns", "hold_slack_ns"):
            key = (corner, words[0])
            value = number(words[1], f"{words[0]} of {corner}")
        elif section == "power" and words and words[0] == "Total":
            # Total, internal, switching, leakage, total (W), share
            if len(words) != 6 or not words[5].endswith("%"):
                raise FlowError(f"power line of {corner} garbled: {line.strip()}")
            key = (corner, "power_uw")
            value = number(words[4], f"power of {corner}") * 1e6
            section = None
        else:
            continue
        if key in figures:
            raise FlowError(f"{key[1]} of {corner} given twice")
        figures[key] = value
    for corner in CORNERS:
        for name in ("setup_slack_ns", "hold_slack_ns", "power_uw"):
            if (corner, name) not in figures:
                raise FlowError(f"{name} of corner {corner} missing")
    return figures


def read_cells(text):
    """Logic cells and their area, fill and tap cells left out."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"final metrics unreadable: {error}") from error
    pattern = re.compile(r"finish__design__instance__(count|area)__class:(.+)")
    cells = 0
    area = 0.0
    for key, value in metrics.items():
        match = pattern.fullmatch(key)
        if not match or match.group(2) in ("fill_cell", "tap_cell", "endcap", "welltap"):
            continue
        if match.group(1) == "count":
            cells += int(value)
        else:
            area += float(value)
    if cells == 0:
        raise FlowError("no logic cells in the final metrics")
    return cells, area


def figures(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    try:
        violations = read_route((logs / "5_2_route.json").read_text())
        corners = read_corners((reports / "6_corners.rpt").read_text())
        cells, area = read_cells((logs / "6_report.json").read_text())
    except OSError as error:
        raise FlowError(f"flow report missing: {error}") from error
    values = {"route_violations": violations}
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = corners[(corner, "setup_slack_ns")]
        values[f"hold_slack_{corner}_ns"] = corners[(corner, "hold_slack_ns")]
    values["power_uw"] = max(corners[(corner, "power_uw")] for corner in CORNERS)
    values["cells"] = cells
    values["area_um2"] = round(area, 1)
    return values


# ----------------------------------------------------------------- flow
def run(work):
    for folder in ("logs", "reports", "results", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"DULSAR_ROOT={ROOT}", "NUM_CORES=2", "finish"]

    # A sign-off started from a parallel make hands its job flags down, and
    # the flow's own Makefile then runs its steps out of order.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")}
    with open(work / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S,
                                    env=environment)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"flow timed out after {TIMEOUT_S} s") from error
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        raise FlowError("flow stopped:\n" + "\n".join(tail))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sar_flow").resolve() / "orfs"
    try:
        run(work)
        values = figures(work)
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1
    print(f"flow work folder {work}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
