"""The bank's deck generator: schedules, held rows and the decks it writes."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import make_bank_decks as bank  # noqa: E402
from make_decks import ScheduleError  # noqa: E402


def test_held_rows_count_as_written():
    schedule = bank.BankSchedule({5: 0x1234, 6: 0x4321})
    schedule.read(6, checked=False)
    schedule.read(5)
    assert schedule.expected_reads() == [(1, 5, 0x1234)]


def test_checked_read_of_the_previous_word_is_refused():
    schedule = bank.BankSchedule({5: 0x1234, 6: 0x1234})
    schedule.read(6, checked=False)
    schedule.read(5)
    with pytest.raises(ScheduleError):
        schedule.expected_reads()


def test_first_read_may_not_be_checked():
    schedule = bank.BankSchedule({5: 0x1234})
    schedule.read(5)
    with pytest.raises(ScheduleError):
        schedule.expected_reads()


def test_pattern_checks_128_bits_on_four_rows():
    reads = bank.pattern_schedule().expected_reads()
    assert len(reads) * bank.WORD_BITS == 128
    assert sorted({row for _, row, _ in reads}) == list(bank.PATTERN_ROWS)


def test_checkerboard_runs_cover_every_row_once():
    rows = []
    for run in range(bank.CHECKERBOARD_RUNS):
        reads = bank.pattern_schedule(tuple(range(run * 16, run * 16 + 16))).expected_reads()
        rows += sorted({row for _, row, _ in reads})
    assert rows == list(range(bank.ROWS))


def test_ones_deck_holds_the_read_row_at_the_replica_level():
    lines = bank.ones_deck()
    held = [line for line in lines if line.startswith(f".ic v(xm.xcol0.xc{bank.ONES_ROW}.sn)")]
    assert held == [f".ic v(xm.xcol0.xc{bank.ONES_ROW}.sn)={bank.REPLICA_LEVEL}"]
    assert sum(line.startswith(".ic ") for line in lines) == bank.ROWS * bank.WORD_BITS


def test_committed_decks_match_the_generator():
    here = Path(bank.__file__).resolve().parent
    for name, deck in bank.DECKS.items():
        assert (here / f"{name}.sp").read_text() == "\n".join(deck()), name
