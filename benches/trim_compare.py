#!/usr/bin/env python3
"""column_read on the whole macro against column_read_trim on the trimmed one: access, clock to Q
and signal at SAE at each point, and what each run cost. Access and clock to Q must agree within 1%."""

import re
import sys
from pathlib import Path

BENCHES = ("column_read", "column_read_trim")
LIMIT_PCT = 1.0
HELD = ("t_access_ns", "clk_to_q_ns")
COSTS = (
    ("analysis_s", "Total analysis time (seconds)"),
    ("accepted", "Accepted timepoints"),
    ("rejected", "Rejected timepoints"),
    ("iterations", "Transient iterations"),
)


class CompareError(Exception):
    pass


def values(text, pattern):
    return [float(match) for match in re.findall(pattern, text, re.MULTILINE)]


def one(text, name, where):
    found = values(text, rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    if not found:
        raise CompareError(f"{where}: no {name}")
    if len(set(found)) != 1:
        raise CompareError(f"{where}: {name} given as {found}")
    return found[0]


def run_folder(point, bench):
    """The one run folder that signoff sim --out POINT/BENCH left."""
    folders = sorted((point / bench / "spec" / bench).glob("*/"))
    if len(folders) != 1:
        raise CompareError(f"{point / bench}: {len(folders)} run folders, not one")
    return folders[0]


def figures(point, bench):
    folder = run_folder(point, bench)
    post = (folder / "post.log").read_text() if (folder / "post.log").exists() else ""
    log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    result = {name: one(post, name, folder / "post.log") for name in HELD}

    # the worst read's signal; a read without an SAE edge logs -1 mV
    signals = values(log, r"^signal_mv_read\d+\s*=\s*(\S+)\s*$")
    if not signals:
        raise CompareError(f"{folder / 'run.log'}: no signal_mv_read")
    result["signal_mv"] = min(signals)

    for key, label in COSTS:
        result[key] = one(log, label, folder / "run.log")
    return result


def difference_pct(whole, trimmed):
    if whole <= 0:
        raise CompareError(f"a figure of {whole} on the whole macro cannot be compared")
    return (trimmed - whole) / whole * 100


def compare(points):
    """Table lines and the failures, for point folders that each hold both benches' runs."""
    lines = [
        "| Point | Figure | column_read | column_read_trim | Difference |",
        "|---|---|---|---|---|",
    ]
    costs = [
        "| Point | Bench | Analysis (s) | Accepted | Rejected | Iterations |",
        "|---|---|---|---|---|---|",
    ]
    failures = []
    for point in points:
        whole, trimmed = (figures(point, bench) for bench in BENCHES)
        for name in HELD + ("signal_mv",):
            pct = difference_pct(whole[name], trimmed[name])
            lines.append(f"| {point.name} | {name} | {whole[name]:.5g} | {trimmed[name]:.5g} | {pct:+.2f}% |")
            if name in HELD and abs(pct) >= LIMIT_PCT:
                failures.append(f"{point.name}: {name} differs by {pct:+.2f}%, the limit is {LIMIT_PCT:g}%")
        for bench, result in zip(BENCHES, (whole, trimmed)):
            costs.append(
                f"| {point.name} | {bench} | {result['analysis_s']:.1f} | {result['accepted']:.0f} | "
                f"{result['rejected']:.0f} | {result['iterations']:.0f} |"
            )
    return lines + [""] + costs, failures


def main(argv):
    if len(argv) < 2:
        print("usage: trim_compare.py POINT_FOLDER...")
        return 1
    try:
        table, failures = compare([Path(folder) for folder in argv[1:]])
    except (OSError, CompareError) as error:
        print(f"error: trim_compare: {error}")
        return 1
    print("\n".join(table))
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
