#!/usr/bin/env python3
"""Worst setup and hold slack over the slow and fast corners, and the router's violations, from a flow run."""

import json
import sys
from pathlib import Path

from runlog import PickError, number

CORNERS = ("slow", "fast")
RUN = Path("ihp-sg13g2/semkeep_refresh/base")
FINISH_REPORT = Path("reports") / RUN / "6_finish.rpt"
ROUTE_METRICS = Path("logs") / RUN / "5_2_route.json"
SECTION = "finish worst_slack corner "

# OpenSTA gives a corner without a single timed path a slack of about 1e39 ns
NO_PATH_NS = 1e6


def corner_sections(text):
    """{corner: [lines]} for each 'finish worst_slack corner NAME' section of the finish report."""
    sections = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("====="):
            current = None
        elif line.startswith(SECTION):
            corner = line[len(SECTION):].strip()
            if not corner or corner in sections:
                raise PickError(f"garbled or repeated section: {line!r}")
            current = sections[corner] = []
        elif current is not None and line and not line.startswith("-----"):
            current.append(line)
    return sections


def corner_slacks(lines):
    """{'max': ns, 'min': ns} from the 'worst slack max|min X' lines of one section."""
    slacks = {}
    for line in lines:
        words = line.split()
        if len(words) != 4 or words[:2] != ["worst", "slack"] or words[2] not in ("max", "min") or words[2] in slacks:
            raise PickError(f"garbled or repeated line: {line!r}")
        value = number(words[3], line)
        if abs(value) >= NO_PATH_NS:
            raise PickError(f"no timed path: {line!r}")
        slacks[words[2]] = value
    for side in ("max", "min"):
        if side not in slacks:
            raise PickError(f"no {side} slack in {lines!r}")
    return slacks


def worst_slacks(text):
    """(setup, hold) in ns, each the worst over CORNERS."""
    sections = corner_sections(text)
    slacks = []
    for corner in CORNERS:
        if corner not in sections:
            raise PickError(f"no worst slack for the {corner} corner")
        slacks.append(corner_slacks(sections[corner]))
    return min(slack["max"] for slack in slacks), min(slack["min"] for slack in slacks)


def route_violations(text):
    """The detailed router's violation count after its last iteration."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise PickError(f"garbled metrics: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise PickError(f"no violation count in the routing metrics (found {count!r})")
    return count


def figures(folder):
    folder = Path(folder)
    setup, hold = worst_slacks((folder / FINISH_REPORT).read_text())
    violations = route_violations((folder / ROUTE_METRICS).read_text())
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "drc_violations": violations}


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/flow"
    try:
        values = figures(folder)
    except (OSError, PickError) as error:
        print(f"error: flow_pick: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
