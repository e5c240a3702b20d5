#!/usr/bin/env python3
"""Sum ngspice's own analysis time over every run of each bench that a sign-off run left.

ngspice times its analyses by the clock on the wall, so on a loaded machine these minutes exceed the
CPU time that .ci/run prints for the whole of make test."""

import re
import sys
from collections import defaultdict
from pathlib import Path

TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff")
    seconds = defaultdict(float)
    runs = defaultdict(int)
    untimed = defaultdict(int)
    # a deck bench logs to run.log; a command bench may run several decks, each with its own log
    for folder in sorted(path for path in root.glob("*/spec/*/*") if path.is_dir()):
        config, bench = folder.parts[-4], folder.parts[-2]
        found = [value for log in sorted(folder.glob("*.log")) for value in TIME.findall(log.read_text(errors="replace"))]
        runs[config, bench] += 1
        if found:
            seconds[config, bench] += sum(float(value) for value in found)
        else:
            untimed[config, bench] += 1
    if not runs:
        print(f"bench CPU: no run logs under {root}")
        return 1
    print(f"{'configuration':<16} {'bench':<16} {'runs':>5} {'minutes':>8}")
    for key in sorted(runs, key=lambda key: -seconds[key]):
        note = f"  ({untimed[key]} runs without an ngspice time)" if untimed[key] else ""
        print(f"{key[0]:<16} {key[1]:<16} {runs[key]:>5} {seconds[key] / 60:>8.1f}{note}")
    print(f"ngspice analysis time over all benches: {sum(seconds.values()) / 60:.1f} minutes (elapsed, per run)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
