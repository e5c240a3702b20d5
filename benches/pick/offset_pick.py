#!/usr/bin/env python3
"""Nominal sense-latch offset from the bisection trials of benches/offset_nominal.sp."""

import sys

from runlog import PickError, number, run

WIDEST_BRACKET_MV = 0.25


def parse_trials(text):
    """One (delta_mv, q) for every trial line, in the order the deck ran them."""
    trials = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower().startswith("error"):
            raise PickError(f"the deck reported {line.strip()!r}")
        if words[0] != "offset_trial":
            continue
        if len(words) != 3:
            raise PickError(f"garbled trial line: {line!r}")
        delta = number(words[1], line)
        q = number(words[2], line)
        if q not in (0.0, 1.0):
            raise PickError(f"a read that is not 0 or 1: {line!r}")
        trials.append((delta, int(q)))
    if not trials:
        raise PickError("no trials logged")
    return trials


def offset(trials):
    """Middle of the bracket between the highest difference that reads 1 and the lowest that reads 0.

    A read 1 is RBL below VREF, so every 1 must lie below every 0."""
    ones = [delta for delta, q in trials if q == 1]
    zeros = [delta for delta, q in trials if q == 0]
    if not ones:
        raise PickError("no trial read 1: the offset is below the lowest difference tried")
    if not zeros:
        raise PickError("no trial read 0: the offset is above the highest difference tried")
    top_one, bottom_zero = max(ones), min(zeros)
    if top_one >= bottom_zero:
        raise PickError(f"trials disagree: {top_one:g} mV reads 1 and {bottom_zero:g} mV reads 0")
    width = bottom_zero - top_one
    if width > WIDEST_BRACKET_MV + 1e-9:
        raise PickError(f"bracket {top_one:g} to {bottom_zero:g} mV is {width:g} mV wide")
    return {
        "offset_mv": (top_one + bottom_zero) / 2,
        "offset_bracket_mv": width,
        "offset_trials": len(trials),
    }


def main(argv):
    return run(argv, "offset_pick", lambda text: offset(parse_trials(text)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
