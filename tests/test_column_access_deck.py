"""The short read access deck: one timed read of each data value, and no more cycles than that needs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import make_decks  # noqa: E402


def control_line(lines, start):
    return next(line for line in lines if line.startswith(start))


def test_one_timed_read_of_each_value():
    lines = make_decks.column_access_deck()
    assert control_line(lines, "compose edge_word").split()[3:] == ["1", "0"]
    assert control_line(lines, "compose edge_row").split()[3:] == ["3", "12"]


def test_two_writes_and_three_reads():
    lines = make_decks.column_access_deck()
    cycles = 5
    stop = make_decks.FIRST_EDGE + cycles * make_decks.PERIOD
    assert control_line(lines, "tran ").split()[2] == make_decks.ns(stop)
