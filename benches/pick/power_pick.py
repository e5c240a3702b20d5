#!/usr/bin/env python3
"""Read power on the worse data pattern, and the energy of one read, from the windows a deck logs."""

import math
import sys

from runlog import PickError, run


def parse_windows(text):
    """({pattern: power_mw}, period_ns) from power_reads and power_period_ns lines."""
    powers = {}
    period = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("power_reads", "power_period_ns"):
            continue
        try:
            value = float(words[-1])
        except ValueError:
            raise PickError(f"garbled line: {line!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise PickError(f"not a positive number: {line!r}")
        if words[0] == "power_reads":
            if len(words) != 3 or words[1] in powers:
                raise PickError(f"garbled or repeated line: {line!r}")
            powers[words[1]] = value
        else:
            if len(words) != 2:
                raise PickError(f"garbled line: {line!r}")
            period = value
    if len(powers) < 2:
        raise PickError(f"{len(powers)} data patterns logged, two or more expected")
    if period is None:
        raise PickError("no read period logged")
    return powers, period


def figures(powers, period_ns):
    worst = max(powers, key=powers.get)
    result = {f"power_{name}_mw": value for name, value in sorted(powers.items())}
    result["power_mw"] = powers[worst]
    # mW times ns is pJ
    result["energy_per_read_pj"] = powers[worst] * period_ns
    return result, worst


def main(argv):
    return run(argv, "power_pick", lambda text: figures(*parse_windows(text))[0])

if __name__ == "__main__":
    sys.exit(main(sys.argv))
