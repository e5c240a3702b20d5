#!/usr/bin/env python3
"""Retention time and signal after 20 us from the reads that benches/retention.sp logs."""

import math
import sys

from runlog import PickError, run

LIMIT_MV = 100.0
SIGNAL_HOLD_US = 20.0


def parse_reads(text):
    """(hold_us, one_mv, zero_mv) for every read, in order; the log must say how many it wrote."""
    reads = []
    expected = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "retention_read":
            if len(words) != 7:
                raise PickError(f"garbled read line: {line!r}")
            try:
                number = int(float(words[1]))
                hold, one, zero = (float(word) for word in words[2:5])
            except ValueError:
                raise PickError(f"garbled read line: {line!r}") from None
            if not all(math.isfinite(value) for value in (hold, one, zero)):
                raise PickError(f"a read that is not a number: {line!r}")
            if number != len(reads) + 1:
                raise PickError(f"read {number} out of order")
            reads.append((hold, one, zero))
        elif words[0] == "retention_reads_done":
            if len(words) != 2:
                raise PickError(f"garbled closing line: {line!r}")
            expected = int(float(words[1]))
    if expected is None:
        raise PickError("the deck did not finish its reads")
    if len(reads) != expected or expected < 2:
        raise PickError(f"{len(reads)} reads logged, {expected} announced")
    holds = [hold for hold, _, _ in reads]
    if holds[0] < 0 or any(b <= a for a, b in zip(holds, holds[1:])):
        raise PickError("hold times are not positive and rising (a missing SAE edge)")
    return reads


def crossing(points, limit=LIMIT_MV):
    """First hold at which the signal falls under the limit, on a straight line between the two
    reads around it. Returns (hold_us, lower_bound): with no read under the limit, the last hold
    and True; with the first read already under it, 0 and False."""
    hold0, signal0 = points[0]
    if signal0 < limit:
        return 0.0, False
    for hold1, signal1 in points[1:]:
        if signal1 < limit:
            return hold0 + (hold1 - hold0) * (signal0 - limit) / (signal0 - signal1), False
        hold0, signal0 = hold1, signal1
    return hold0, True


def at_hold(points, hold):
    """Signal at one hold time, on a straight line between the reads around it."""
    for (hold0, signal0), (hold1, signal1) in zip(points, points[1:]):
        if hold0 <= hold <= hold1:
            return signal0 + (signal1 - signal0) * (hold - hold0) / (hold1 - hold0)
    raise PickError(f"no reads around {hold} us")


def figures(reads):
    worse = [(hold, min(one, zero)) for hold, one, zero in reads]
    t_retention, lower_bound = crossing(worse)
    result = {
        "t_retention_us": t_retention,
        "retention_lower_bound": int(lower_bound),
        "last_hold_us": reads[-1][0],
    }

    # each side's own crossing, printed only where that side crosses
    for side, column in (("one", 1), ("zero", 2)):
        points = [(read[0], read[column]) for read in reads]
        hold, side_bound = crossing(points)
        if not side_bound:
            result[f"{side}_crossing_us"] = hold
        result[f"{side}_mv"] = at_hold(points, SIGNAL_HOLD_US)
    result["signal_mv"] = min(result["one_mv"], result["zero_mv"])
    return result


def main(argv):
    return run(argv, "retention_pick", lambda text: figures(parse_reads(text)))

if __name__ == "__main__":
    sys.exit(main(sys.argv))
