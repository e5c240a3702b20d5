"""What the pick scripts share: reading a run's log, refusing what is not a number, printing figures."""

import math
import os
from pathlib import Path


class PickError(Exception):
    pass


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise PickError(f"garbled line: {line!r}") from None
    if not math.isfinite(value):
        raise PickError(f"a value that is not a number: {line!r}")
    return value


def run(argv, name, pick):
    """Apply pick to the run.log of the folder in argv[1], or of $SIGNOFF_DIR, and print its figures.
    Returns the exit code: 1, with an error line, when the log is missing or pick refuses it."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"error: {name}: no run folder given and SIGNOFF_DIR is not set")
        return 1
    try:
        values = pick((Path(folder) / "run.log").read_text())
    except (OSError, PickError) as error:
        print(f"error: {name}: {error}")
        return 1
    for figure, value in values.items():
        print(f"{figure} = {value:.6g}")
    return 0
