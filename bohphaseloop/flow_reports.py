"""Figures from the logic's OpenROAD flow: timing at one corner, and routing."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

SECTIONS = ("setup", "hold", "design")
OUTPUT_STAGE = {"ref_out": "sky130_fd_sc_hd__dlclkp_1", "fb": "sky130_fd_sc_hd__dfrtp_1"}

NUMBER = r"(-?\d+(?:\.\d+)?)"
SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)$")
WORST = re.compile(rf"^worst slack (max|min) {NUMBER}$")
DRIVER = re.compile(r"^driver (\S+) (\S+) (\S+)$")
CELLS = re.compile(r"^cells (\d+)$")

# report_worst_slack and the paths are both printed to 3 digits
ROUNDING = 0.0015


class ReportError(ValueError):
    """A flow report that is missing, truncated or garbled."""


@dataclass
class TimingPath:
    slack: float
    startpoint: str
    endpoint: str


def _read(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise ReportError(f"{path}: cannot be read ({problem})") from None


def _sections(path, text):
    """Splits the report at its '==== NAME' lines; the tool's banner before the first is dropped."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("==== "):
            current = line[5:].strip()
            if current in sections:
                raise ReportError(f"{path}: section {current} twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    if "end" not in sections:
        raise ReportError(f"{path}: no end line, the report is truncated")
    for name in SECTIONS:
        if name not in sections:
            raise ReportError(f"{path}: no {name} section")
    return sections


def _paths(path, name, lines):
    """The worst slack line and every path of one check, each path whole."""
    worst = None
    paths = []
    start = end = None
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("worst slack"):
            match = WORST.match(stripped)
            if not match:
                raise ReportError(f"{path}: {name}: unparsed line '{stripped}'")
            worst = float(match.group(2))
        elif stripped.startswith("Startpoint:"):
            if start is not None:
                raise ReportError(f"{path}: {name}: path from {start} has no slack")
            start = stripped.split(":", 1)[1].split()[0]
            end = None
        elif stripped.startswith("Endpoint:"):
            end = stripped.split(":", 1)[1].split()[0]
        elif "slack" in stripped:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"{path}: {name}: unparsed line '{stripped}'")
            if start is None or end is None:
                raise ReportError(f"{path}: {name}: slack without its start and end points")
            paths.append(TimingPath(float(match.group(1)), start, end))
            start = end = None
    if start is not None:
        raise ReportError(f"{path}: {name}: path from {start} has no slack")
    if worst is None:
        raise ReportError(f"{path}: {name}: no worst slack line")
    if not paths:
        raise ReportError(f"{path}: {name}: no paths")

    # A path list cut short would drop the worst one, so the two must agree.
    least = min(paths, key=lambda item: item.slack)
    if abs(least.slack - worst) > ROUNDING:
        raise ReportError(f"{path}: {name}: worst slack {worst} but the worst path listed has {least.slack}")
    return least


def read_timing(path):
    """Reads one corner's report from flow/timing.tcl.

    Returns a dict with the worst setup and hold paths, the cell driving each output and the cell count.
    """
    sections = _sections(path, _read(path))
    result = {check: _paths(path, check, sections[check]) for check in ("setup", "hold")}

    drivers = {}
    cells = None
    for line in sections["design"]:
        stripped = line.strip()
        if stripped.startswith("driver"):
            match = DRIVER.match(stripped)
            if not match:
                raise ReportError(f"{path}: design: unparsed line '{stripped}'")
            if match.group(1) in drivers:
                raise ReportError(f"{path}: {match.group(1)} has more than one driver")
            drivers[match.group(1)] = (match.group(2), match.group(3))
        elif stripped.startswith("cells"):
            match = CELLS.match(stripped)
            if not match:
                raise ReportError(f"{path}: design: unparsed line '{stripped}'")
            cells = int(match.group(1))
    for port in OUTPUT_STAGE:
        if port not in drivers:
            raise ReportError(f"{path}: no driver of {port}")
    if cells is None:
        raise ReportError(f"{path}: no cell count")
    result["drivers"] = drivers
    result["cells"] = cells
    return result


def output_stage_errors(drivers):
    """Lines naming each output whose driver is not the kit cell that the whole-loop benches simulate."""
    return [f"{port} is driven by {drivers[port][0]} ({drivers[port][1]}), not {cell}"
            for port, cell in OUTPUT_STAGE.items() if drivers[port][0] != cell]


def read_route(drc_report, metrics):
    """Routing and DRC violations after detailed route, with antenna violations.

    The count of the router's DRC report must match the count in the step's metrics.
    """
    text = _read(drc_report)
    listed = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    try:
        values = json.loads(_read(metrics))
    except json.JSONDecodeError as problem:
        raise ReportError(f"{metrics}: not JSON ({problem})") from None

    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = values.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ReportError(f"{metrics}: no count under {key}")
        counts[key] = int(value)
    if counts["detailedroute__route__drc_errors"] != listed:
        raise ReportError(f"{drc_report}: {listed} violations listed against "
                          f"{counts['detailedroute__route__drc_errors']} in {metrics}")
    return sum(counts.values())
