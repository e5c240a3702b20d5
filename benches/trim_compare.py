#!/usr/bin/env python3
"""column_read on the whole macro against column_read_trim on the trimmed one, at two tolerances."""

import argparse
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
BENCHES = ("column_read", "column_read_trim")
LIMIT_PCT = 1.0
HELD = ("t_access_ns", "clk_to_q_ns")
COSTS = (
    ("analysis_s", "Total analysis time (seconds)"),
    ("accepted", "Accepted timepoints"),
    ("rejected", "Rejected timepoints"),
    ("iterations", "Transient iterations"),
)

OWN_OPTION = "option method=gear"
TIGHT_OPTION = "option method=gear reltol=1e-4"
TIGHT = "_tight"

# At the decks' own tolerance the SAE flop's clock to Q moves by about 10 ps with the time steps that
# the rest of the netlist sets, so that pair is printed for the record and only the tight pair is held
# to the limit.
TABLES = (
    ("Decks' own tolerance, information only", BENCHES, False),
    ("reltol 1e-4, judged", tuple(bench + TIGHT for bench in BENCHES), True),
)


class CompareError(Exception):
    pass


# Tight decks

def tight_copy(text, source, folder):
    """The deck with reltol 1e-4, its relative includes pointing from folder at the same files."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line == OWN_OPTION]
    if len(found) != 1:
        raise CompareError(f"{source}: the line '{OWN_OPTION}' is there {len(found)} times, not once")
    lines[found[0]] = TIGHT_OPTION

    for index, line in enumerate(lines):
        match = re.fullmatch(r"\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if not match or Path(match[1]).is_absolute():
            continue
        target = (source.parent / match[1]).resolve()
        if not target.is_file():
            raise CompareError(f"{source}: included file {match[1]} is not there")
        lines[index] = f".include {os.path.relpath(target, folder.resolve())}"
    return "\n".join(lines) + "\n"


def write_decks(folder, benches=HERE):
    folder.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        source = benches / f"{bench}.sp"
        target = folder / f"{bench}{TIGHT}.sp"
        target.write_text(tight_copy(source.read_text(), source, folder))
        print(f"wrote {target}")


# Figures

def values(text, pattern):
    return [float(match) for match in re.findall(pattern, text, re.MULTILINE)]


def one(text, name, where, errors):
    found = values(text, rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    if len(set(found)) == 1:
        return found[0]
    errors.append(f"{where}: no {name}" if not found else f"{where}: {name} given as {found}")
    return None


def worst_signal(text, where, errors):
    """The worst read's signal. A read without an SAE edge logs -1 mV, which counts as missing."""
    signals = values(text, r"^signal_mv_read\d+\s*=\s*(\S+)\s*$")
    if not signals:
        errors.append(f"{where}: no signal_mv_read")
        return None
    if min(signals) < 0:
        errors.append(f"{where}: a read without an SAE edge")
        return None
    return min(signals)


def run_folder(point, bench):
    """The one run folder that signoff sim --out POINT/BENCH left."""
    folders = sorted((point / bench / "spec" / bench).glob("*/"))
    if len(folders) != 1:
        raise CompareError(f"{point / bench}: {len(folders)} run folders, not one")
    return folders[0]


def read(path):
    return path.read_text() if path.exists() else ""


def figures(point, bench, errors):
    """Every figure of one run, None where it is missing, with a line in errors for each."""
    result = dict.fromkeys(HELD + ("signal_mv",) + tuple(key for key, _ in COSTS))
    try:
        folder = run_folder(point, bench)
    except CompareError as error:
        errors.append(str(error))
        return result
    post, log = read(folder / "post.log"), read(folder / "run.log")

    for name in HELD:
        result[name] = one(post, name, folder / "post.log", errors)
    result["signal_mv"] = worst_signal(log, folder / "run.log", errors)
    for key, label in COSTS:
        result[key] = one(log, label, folder / "run.log", errors)
    return result


# Tables

def shown(value, form):
    return "missing" if value is None else f"{value:{form}}"


def compare(points):
    """Table lines and the failures, for point folders that each hold the four benches' runs."""
    failures, lines = [], []
    runs = {(point, bench): figures(point, bench, failures)
            for point in points for _, pair, _ in TABLES for bench in pair}

    for title, (whole_bench, trimmed_bench), judged in TABLES:
        lines += [
            title,
            "",
            f"| Point | Figure | {whole_bench} | {trimmed_bench} | Difference |",
            "|---|---|---|---|---|",
        ]
        for point in points:
            whole, trimmed = runs[point, whole_bench], runs[point, trimmed_bench]
            for name in HELD + ("signal_mv",):
                first, second = whole[name], trimmed[name]
                pct = None
                if first is not None and second is not None:
                    if first > 0:
                        pct = (second - first) / first * 100
                    else:
                        failures.append(f"{point.name}: {whole_bench} gives {name} = {first:g}, not comparable")
                difference = "missing" if pct is None else f"{pct:+.2f}%"
                cells = (point.name, name, shown(first, ".5g"), shown(second, ".5g"), difference)
                lines.append("| " + " | ".join(cells) + " |")
                if judged and name in HELD and pct is not None and abs(pct) >= LIMIT_PCT:
                    failures.append(
                        f"{point.name}: {name} differs by {pct:+.2f}% at reltol 1e-4, the limit is {LIMIT_PCT:g}%"
                    )
        lines.append("")

    lines += [
        "Cost of each run",
        "",
        "| Point | Bench | Analysis (s) | Accepted | Rejected | Iterations |",
        "|---|---|---|---|---|---|",
    ]
    for point in points:
        for _, pair, _ in TABLES:
            for bench in pair:
                result = runs[point, bench]
                lines.append(
                    f"| {point.name} | {bench} | {shown(result['analysis_s'], '.1f')} | "
                    f"{shown(result['accepted'], '.0f')} | {shown(result['rejected'], '.0f')} | "
                    f"{shown(result['iterations'], '.0f')} |"
                )
    return lines, failures


def main(argv):
    parser = argparse.ArgumentParser(prog=Path(argv[0]).name, description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    decks = steps.add_parser("decks", help="write the reltol 1e-4 copies of both decks")
    decks.add_argument("folder", type=Path)
    tables = steps.add_parser("compare", help="print both tables and judge the tight one")
    tables.add_argument("points", type=Path, nargs="+", metavar="POINT_FOLDER")
    args = parser.parse_args(argv[1:])

    try:
        if args.step == "decks":
            write_decks(args.folder)
            return 0
        table, failures = compare(args.points)
    except (OSError, CompareError) as error:
        print(f"error: trim_compare: {error}")
        return 1
    print("\n".join(table))
    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
