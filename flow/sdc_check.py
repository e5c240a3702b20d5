#!/usr/bin/env python3
"""The slowest clock to Q over a sign-off run's column_read and neighbours runs, against the delay
that the refresh controller's SDC gives the macro's Q."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "pick"))
import access_pick  # noqa: E402
from runlog import PickError  # noqa: E402

# the SDC must take Q at least this long after the slowest measured clock to Q
MARGIN_NS = 0.1


def sdc_q_delay(text):
    """The -max input delay on the macro's Q ($macro_data) in ns."""
    found = re.findall(r"^\s*set_input_delay\b.*-max\s+(\S+)\s+\$macro_data\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise PickError(f"{len(found)} -max input delays on $macro_data in the SDC, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise PickError(f"garbled delay {found[0]!r} on $macro_data") from None


def clock_to_q(folders):
    """{run folder: clock to Q in ns} over every run folder under each bench folder."""
    values = {}
    for bench in folders:
        runs = sorted(path for path in Path(bench).iterdir() if path.is_dir()) if Path(bench).is_dir() else []
        if not runs:
            raise PickError(f"no run folders under {bench}")
        for run in runs:
            try:
                text = (run / "run.log").read_text()
            except OSError as error:
                raise PickError(f"cannot read {run}/run.log: {error.strerror}") from None
            figures = access_pick.figures(access_pick.parse_edges(text))
            if "clk_to_q_ns" not in figures:
                raise PickError(f"{run}: no clock edge logged")
            values[str(run)] = figures["clk_to_q_ns"]
    return values


def check(sdc_text, folders):
    values = clock_to_q(folders)
    worst_run = max(values, key=values.get)
    delay = sdc_q_delay(sdc_text)
    return worst_run, values[worst_run], delay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sdc", type=Path)
    parser.add_argument("benches", nargs="+", help="bench folders of a sign-off run, each holding run folders")
    args = parser.parse_args(argv)
    try:
        worst_run, worst, delay = check(args.sdc.read_text(), args.benches)
    except (OSError, PickError) as error:
        print(f"error: sdc_check: {error}")
        return 1
    print(f"worst_clk_to_q_ns = {worst:.4g} ({worst_run})")
    print(f"sdc_q_delay_ns = {delay:.4g}")
    print(f"sdc_margin_ns = {delay - worst:.4g}")
    if delay - worst < MARGIN_NS - 1e-9:
        print(f"error: sdc_check: the SDC takes Q {delay - worst:.3f} ns after the slowest clock to Q, "
              f"under {MARGIN_NS} ns")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
