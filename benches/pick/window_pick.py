#!/usr/bin/env python3
"""Read window, the VREF range around the nominal that reads every case, from benches/read_window.sp."""

import sys

from runlog import PickError, number, run

CASES = ("one_fresh", "zero_fresh", "one_aged", "zero_aged")
SAME_VREF_V = 0.5e-3


def parse_steps(text):
    """The nominal VREF and one (vref_v, passed) for every step, sorted by VREF."""
    nominal = None
    steps = []
    expected = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "window_nominal":
            if len(words) != 2:
                raise PickError(f"garbled nominal line: {line!r}")
            value = number(words[1], line)
            if nominal is not None and abs(value - nominal) > SAME_VREF_V:
                raise PickError("two different nominal VREFs")
            nominal = value
        elif words[0] == "window_step":
            if len(words) != 2 + 2 * len(CASES):
                raise PickError(f"garbled step line: {line!r}")
            values = [number(word, line) for word in words[1:]]
            flags = values[1:1 + len(CASES)]
            if any(flag not in (0.0, 1.0) for flag in flags):
                raise PickError(f"a read flag that is not 0 or 1: {line!r}")
            steps.append((values[0], all(flags)))
        elif words[0] == "window_steps_done":
            if len(words) != 2 or expected is not None:
                raise PickError(f"garbled closing line: {line!r}")
            expected = number(words[1], line)
    if expected is None:
        raise PickError("the deck did not finish its steps")
    if len(steps) != expected:
        raise PickError(f"{len(steps)} steps logged, {expected:g} announced")
    if not steps:
        raise PickError("no steps logged")
    if nominal is None:
        raise PickError("no nominal VREF logged")
    steps.sort()
    for (low, _), (high, _) in zip(steps, steps[1:]):
        if high - low < SAME_VREF_V:
            raise PickError(f"VREF {low:g} V stepped twice")
    return nominal, steps


def window(nominal, steps):
    """Lowest and highest passing VREF of the unbroken run of passing steps that holds the nominal."""
    centre = min(range(len(steps)), key=lambda index: abs(steps[index][0] - nominal))
    if abs(steps[centre][0] - nominal) > SAME_VREF_V:
        raise PickError(f"no step at the nominal VREF of {nominal:g} V")
    if not steps[centre][1]:
        raise PickError(f"the nominal VREF of {nominal:g} V does not read")

    low = centre
    while low > 0 and steps[low - 1][1]:
        low -= 1
    high = centre
    while high < len(steps) - 1 and steps[high + 1][1]:
        high += 1

    # a passing end step means the range stopped short of the edge
    if low == 0:
        raise PickError(f"the lowest step, {steps[0][0]:g} V, still reads: the low edge is beyond the range")
    if high == len(steps) - 1:
        raise PickError(f"the highest step, {steps[-1][0]:g} V, still reads: the high edge is beyond the range")
    return steps[low][0], steps[high][0]


def figures(nominal, steps):
    low, high = window(nominal, steps)
    return {
        "vref_low_v": low,
        "vref_high_v": high,
        "vref_nominal_v": nominal,
        "window_low_margin_mv": (nominal - low) * 1000,
        "window_high_margin_mv": (high - nominal) * 1000,
    }


def main(argv):
    return run(argv, "window_pick", lambda text: figures(*parse_steps(text)))

if __name__ == "__main__":
    sys.exit(main(sys.argv))
